liavga wakeup: gain and output CM after EN rises from a held power-down, under a 1 MHz tone
.include fixture.inc
.param code=0
.param sequence=0
.param other={4-code}
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
.param obit0={other-2*floor(other/2)} obit1={floor(other/2)-2*floor(other/4)} obit2={floor(other/4)}

* Start the operating point with gmin stepping. Plain Newton from zero never converges
* on this circuit, and its 100 failed iterations cost more than the stepping itself. The
* raised iteration limits let the operating point converge under KLU at slow_cold_high
* (doc/notes/operating-point-iterations.md).
.option noopiter
.option itl1=500 itl2=500

* The main configuration's gmin of 1e-10 S, set for the decoder's latches in the supply
* ramps, puts that conductance across every junction. Across the held nodes' devices it
* drained 2.8 of the 3.3 nA that the gates lost asleep at slow_cold, and it held the pair's
* floating channels low at ff_cold_wcs (doc/notes/sleep-gate-leakage.md). This deck has no
* supply ramp, so it takes ngspice's own 1e-12 S and the droop is the devices' own.
.option gmin=1e-12

* KLU takes this bench's run at tt from 51 to 15 s, 29 s of it in factoring the matrix
* under the default solver. The held nodes' droop and the wake times came out the same under
* both solvers, the wakes to within two 0.25 us windows, at tt, slow_cold, fast_hot and
* ff_cold_wcs. An earlier design that held VG drooped twice as fast under KLU, so repeat that
* comparison when the held nodes change.
.option klu

* SEQUENCES
* Each starts from the operating point with EN high and sleeps up to three times; a sleep
* that a sequence does not use lies past its end.
* 0: 50 us asleep, then 1 us; at code 0 then 6 us with the code pins moved to code 4.
* 1: EN low for 10 ns, then for 100 ns.
* 2: 50 us asleep with the VOCM pin at 0 V from 10 us in until 1 us before EN rises.
* 3: 0.5 ms asleep, read over 30 us after EN rises; no row reads it yet (the wake after a
*    long sleep, doc/notes/sleep-gate-leakage.md).
.param fall1=6u
.param rise1={sequence == 1 ? 6.01u : sequence == 3 ? 506u : 56u}
.param fall2={sequence == 0 ? 76u : sequence == 1 ? 14u : 1}
.param rise2={sequence == 0 ? 77u : sequence == 1 ? 14.1u : 1.001}
.param change={sequence == 0 && code < 2 ? 1 : 0}
.param fall3={change ? 92u : 2}
.param rise3={change ? 98u : 2.001}
.param code_change={change ? 95u : 3}
.param stop_time={change ? 113u : sequence == 0 ? 93u : sequence == 1 ? 29.1u : sequence == 3 ? 536u : 72u}
.param long_sleep={sequence == 1 ? 0 : 1}
Vdd vdd 0 {vdd}
Ven en_source 0 pwl(0 {vdd} {fall1} {vdd} {fall1+2n} 0 {rise1} 0 {rise1+2n} {vdd}
+ {fall2} {vdd} {fall2+2n} 0 {rise2} 0 {rise2+2n} {vdd} {fall3} {vdd} {fall3+2n} 0 {rise3} 0 {rise3+2n} {vdd})
Vg0 g0_source 0 pwl(0 {vdd*bit0} {code_change} {vdd*bit0} {code_change+20n} {vdd*obit0})
Vg1 g1_source 0 pwl(0 {vdd*bit1} {code_change} {vdd*bit1} {code_change+20n} {vdd*obit1})
Vg2 g2_source 0 pwl(0 {vdd*bit2} {code_change} {vdd*bit2} {code_change+20n} {vdd*obit2})
Rg0 g0_source g0 100
Rg1 g1_source g1 100
Rg2 g2_source g2 100

* VOCM ASLEEP
* Sequence 2 shorts the VOCM pin to VSS behind the fixture's 1 kOhm, to about 1 mV. The
* other sequences place the short past their end.
.param vocm_from={sequence == 2 ? fall1+10u : 3}
.param vocm_to={sequence == 2 ? rise1-1.1u : 4}
Vvocm_low vocm_low 0 pwl(0 0 {vocm_from} 0 {vocm_from+0.1u} 1 {vocm_to} 1 {vocm_to+0.1u} 0)
Bvocm_low vocm 0 I = v(vocm_low) * v(vocm)

* TONE
* 0.1 Vppd differential, about 0.4 Vppd out at code 4. It is gated off through the first
* sleep of sequences 0 and 2.
.param quiet_from={long_sleep ? fall1+2u : 3}
.param quiet_to={long_sleep ? rise1-4u : 4}
Vgate gate 0 pwl(0 0 0.2u 0 1.2u 1 {quiet_from} 1 {quiet_from+1u} 0 {quiet_to} 0 {quiet_to+1u} 1)
Bsourcep sp 0 V = vicm + 0.025 * V(gate) * sin(2 * pi * 1e6 * time)
Bsourcen sn 0 V = vicm - 0.025 * V(gate) * sin(2 * pi * 1e6 * time)

* TIME STEP
* Pulse corners are breakpoints, for 20 ns steps over each edge of EN, the rise of RUN up
* to 3.8 us after EN's and the code change, and 5 ns steps over the code change itself,
* where longer steps into the edge stall the solver (timestep too small at the decoder's
* latches). Elsewhere the solver takes its own steps, and measure/wakeup.py fits the points
* that it took.
Vstep0 step0 0 pulse(0 1 {fall1-0.2u} 20n 20n 20n 80n 10)
Vstep1 step1 0 pulse(0 1 {rise1-0.2u} 20n 20n 20n 80n 40)
Vstep2 step2 0 pulse(0 1 {fall2-0.2u} 20n 20n 20n 80n 10)
Vstep3 step3 0 pulse(0 1 {rise2-0.2u} 20n 20n 20n 80n 40)
Vstep4 step4 0 pulse(0 1 {fall3-0.2u} 20n 20n 20n 80n 10)
Vstep5 step5 0 pulse(0 1 {code_change-0.5u} 20n 20n 20n 80n 13)
Vstep6 step6 0 pulse(0 1 {rise3-0.2u} 20n 20n 20n 80n 40)
Vstep7 step7 0 pulse(0 1 {code_change-50n} 5n 5n 5n 20n 20)
Rstep0 step0 0 1k
Rstep1 step1 0 1k
Rstep2 step2 0 1k
Rstep3 step3 0 1k
Rstep4 step4 0 1k
Rstep5 step5 0 1k
Rstep6 step6 0 1k
Rstep7 step7 0 1k

.csparam stop_time={stop_time} sequence={sequence} change={change}

.control
set num_threads=1
save sp sn en outp outn iref xdut.run xdut.join xdut.vctrl xdut.vg xdut.vcx xdut.xcore.gp xdut.xcore.gn
tran 20n $&stop_time 0 1u

* RECORD
* measure/wakeup.py fits the 1 MHz tone in 1 us windows after each rising edge of EN, and
* judges each wake against the gain before its power-down or at the end of the record. It
* also reads RUN and JOIN, VG's lowest point once the gates have rejoined it, the held
* nodes at each edge, and the outputs' common mode and IREF's pin just before EN rises.
let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let enable = v(en)
let run = v(xdut.run)
let join = v(xdut.join)
let vctrl = v(xdut.vctrl)
let vg = v(xdut.vg)
let vcx = v(xdut.vcx)
let gp = v(xdut.xcore.gp)
let gn = v(xdut.xcore.gn)
let iref = v(iref)
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt vin vout vcm enable run join vctrl vg vcx gp gn iref
if sequence = 0
  echo "wakeup_us before" > wakeup_cases.txt
  echo "short_us before" >> wakeup_cases.txt
end
if change = 1
  echo "code_change_us end" >> wakeup_cases.txt
end
if sequence = 1
  echo "pulse_us before" > wakeup_cases.txt
  echo "pulse_us before" >> wakeup_cases.txt
end
if sequence = 2
  echo "vocm_us before" > wakeup_cases.txt
end
if sequence = 3
  echo "long_us before" > wakeup_cases.txt
end
.endc
.end
