liavga hd3sweep: 2 MHz tone at several output amplitudes, for the datasheet
.include fixture.inc
.param code=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
.param amplitude=0
Vdd vdd 0 {vdd}
Vsourcep sp 0 dc {vicm} ac 0.5 sin({vicm} {amplitude} 2meg)
Vsourcen sn 0 dc {vicm} ac -0.5 sin({vicm} {-amplitude} 2meg)
Vg0 g0 0 {vdd*bit0}
Vg1 g1 0 {vdd*bit1}
Vg2 g2 0 {vdd*bit2}
Ven en_source 0 {vdd}

.control
set num_threads=1
set numdgt=15
op
ac lin 1 2meg 2meg
let gain_2mhz = mag(v(outp) - v(outn))
set gain_ac = $&gain_2mhz
save outp outn xdut.vctrl

* TONES
* Each drive aims at an output amplitude from the small-signal gain; the plot reads the
* amplitude reached from the waveform.
foreach target 0.1 0.2 0.3 0.4 0.5 0.6 0.7
  let drive = $target / 4 / $gain_ac
  set drive_now = $&drive
  alterparam amplitude = $drive_now
  reset
  tran 1n 6u 0 1n
  let vout = v(outp) - v(outn)
  wrdata hd3_{$target}.txt vout xdut.vctrl
end
.endc
.end
