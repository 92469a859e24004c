* hd3 reference record: 0.2 V sine at 2 MHz with a third harmonic at -46 dBc
.param a3 = {0.2 * pow(10, -46 / 20)}
bout outp outn v = 0.2 * sin(2 * pi * 2e6 * time) + a3 * sin(2 * pi * 6e6 * time + 0.7)
+ + 0.5 * exp(-time / 100n)
rout outn 0 1k
rload outp outn 1k
vctrl vctrl 0 sin(0.8 3m 4e6)
rctrl vctrl 0 1k

* Breakpoints and an RC edge vary the time step the way an amplifier bench does.
vclock clock 0 pulse(0 1 0 1n 1n 40n 97n)
rclock clock slow 1k
cclock slow 0 10p

.control
set numdgt = 9
set wr_vecnames
tran 2n 5u 0 5n
wrdata hd3_ngspice.txt v(outp,outn) v(vctrl)
.endc
.end
