liavga wakeup: gain and output CM after EN rises from a held power-down, under a 1 MHz tone
.include fixture.inc
.param code=0
.param other={4-code}
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
.param obit0={other-2*floor(other/2)} obit1={floor(other/2)-2*floor(other/4)} obit2={floor(other/4)}

* Start the operating point with gmin stepping. Plain Newton from zero never converges
* on this circuit, and its 100 failed iterations cost more than the stepping itself.
.option noopiter

* This bench keeps the default solver. Under KLU the held nodes drooped about twice as fast
* while asleep (VG 0.44 against 0.23 V/ms at tt), where the default solver gave the same
* droop at a tenth of the reltol.

* SEQUENCE
* From the operating point with EN high, a 50 us power-down at this code, then a second one.
* At code 4 it lasts 1 us. At code 0 it lasts 6 us, and the code pins move to code 4 while
* asleep, as when a gain search keeps stepping while the amplifier sleeps. The tone is
* gated off only through the long power-down.
.param fall1=6u rise1=56u fall2=106u
.param short={code > 2 ? 1 : 0}
.param rise2={short ? fall2+1u : fall2+6u}
.param code_change={short ? 1 : fall2+3u}
.param stop_time={short ? rise2+28u : rise2+12u}
Vdd vdd 0 {vdd}
Ven en_source 0 pwl(0 {vdd} {fall1} {vdd} {fall1+2n} 0 {rise1} 0 {rise1+2n} {vdd}
+ {fall2} {vdd} {fall2+2n} 0 {rise2} 0 {rise2+2n} {vdd})
Vg0 g0_source 0 pwl(0 {vdd*bit0} {code_change} {vdd*bit0} {code_change+20n} {vdd*obit0})
Vg1 g1_source 0 pwl(0 {vdd*bit1} {code_change} {vdd*bit1} {code_change+20n} {vdd*obit1})
Vg2 g2_source 0 pwl(0 {vdd*bit2} {code_change} {vdd*bit2} {code_change+20n} {vdd*obit2})
Rg0 g0_source g0 100
Rg1 g1_source g1 100
Rg2 g2_source g2 100

* TONE
* 0.1 Vppd differential, about 0.4 Vppd out at code 4.
Vgate gate 0 pwl(0 0 0.2u 0 1.2u 1 {fall1+2u} 1 {fall1+3u} 0 {rise1-4u} 0 {rise1-3u} 1)
Bsourcep sp 0 V = vicm + 0.025 * V(gate) * sin(2 * pi * 1e6 * time)
Bsourcen sn 0 V = vicm - 0.025 * V(gate) * sin(2 * pi * 1e6 * time)

* TIME STEP
* Pulse corners are breakpoints, for 20 ns steps over each edge of EN, the rise of RUN
* about 1 us after EN's, and the code change, where longer steps into the edge stall the
* solver (timestep too small at the decoder's latches). Elsewhere the solver takes its own
* steps, and measure/wakeup.py fits the points that it took.
Vstep0 step0 0 pulse(0 1 {fall1-0.2u} 20n 20n 20n 80n 10)
Vstep1 step1 0 pulse(0 1 {rise1-0.2u} 20n 20n 20n 80n 25)
Vstep2 step2 0 pulse(0 1 {fall2-0.2u} 20n 20n 20n 80n 10)
Vstep3 step3 0 pulse(0 1 {code_change-0.5u} 20n 20n 20n 80n 13)
Vstep4 step4 0 pulse(0 1 {rise2-0.2u} 20n 20n 20n 80n 25)
Rstep0 step0 0 1k
Rstep1 step1 0 1k
Rstep2 step2 0 1k
Rstep3 step3 0 1k
Rstep4 step4 0 1k

.csparam fall1={fall1} rise1={rise1} stop_time={stop_time} short={short}

.control
set num_threads=1
save sp sn en outp outn vdd xdut.vctrl xdut.vg xdut.vcx xdut.md xdut.xcore.gp xdut.xcore.gn xdut.run
tran 20n $&stop_time 0 1u
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let bias_p = v(xdut.xcore.gp) - v(xdut.vg)
let bias_n = v(xdut.xcore.gn) - v(xdut.vg)

* GAIN AND OUTPUT CM
* measure/wakeup.py fits the 1 MHz tone in 1 us windows after each rising edge of EN, and
* judges each wake against the gain before the first power-down or at the end of the record.
let vin = v(sp) - v(sn)
wrdata wakeup.txt vin vout vcm v(en)
echo "wakeup_us before" > wakeup_cases.txt
if short = 1
  echo "recovery_1us_us before" >> wakeup_cases.txt
else
  echo "code_change_us end" >> wakeup_cases.txt
end

* HELD NODES
* Step of each held node at the falling and the rising edge of the 50 us power-down, each
* from means over one tone period, and the droop rate from 10 us into the power-down to
* 2 us before its end, from means over 4 us. The pair's gate bias is each gate against VG.
let t_fall_before = fall1 - 1e-6
let t_fall_after = fall1 + 1e-6
let t_fall_settled = fall1 + 2e-6
let t_early = fall1 + 8e-6
let t_early_end = fall1 + 12e-6
let t_late = rise1 - 4e-6
let t_rise_after = rise1 + 2e-6
let t_rise_settled = rise1 + 3e-6
let asleep_ms = (rise1 - fall1 - 12e-6) * 1000
let vctrl = v(xdut.vctrl)
let vg = v(xdut.vg)
let vcx = v(xdut.vcx)
let md = v(xdut.md)
foreach node vctrl vg vcx md bias_p bias_n
  let held = $node
  meas tran before_fall avg held from=$&t_fall_before to=$&fall1
  meas tran after_fall avg held from=$&t_fall_after to=$&t_fall_settled
  meas tran asleep_early avg held from=$&t_early to=$&t_early_end
  meas tran asleep_late avg held from=$&t_late to=$&rise1
  meas tran after_rise avg held from=$&t_rise_after to=$&t_rise_settled
  let fall_step_mv = (after_fall - before_fall) * 1000
  let rise_step_mv = (after_rise - asleep_late) * 1000
  let droop_mv_per_ms = (asleep_late - asleep_early) / asleep_ms * 1000
  echo "held node $node:"
  print fall_step_mv rise_step_mv droop_mv_per_ms
end
.endc
.end
