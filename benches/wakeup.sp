liavga wakeup: gain and output CM after EN rises from a held power-down, under a 1 MHz tone
.include fixture.inc
.param code=0
.param other={4-code}
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
.param obit0={other-2*floor(other/2)} obit1={floor(other/2)-2*floor(other/4)} obit2={floor(other/4)}

* SEQUENCE
* Start-up from the supply ramp with EN high, then three power-downs: 50 us at this code,
* 1 us, and 12 us with the code pins moved to the other end code while asleep. The tone is
* gated on only where the gain is read, so the solver takes long steps elsewhere.
.param fall1=104u rise1=154u fall2=166u rise2=167u
.param fall3=178u code_change=181u rise3=190u stop_time=205u
Vdd vdd 0 pwl(0 0 1u 0 3u {vdd})
Ven en_source 0 pwl(0 0 1u 0 3u {vdd} {fall1} {vdd} {fall1+2n} 0 {rise1} 0 {rise1+2n} {vdd}
+ {fall2} {vdd} {fall2+2n} 0 {rise2} 0 {rise2+2n} {vdd} {fall3} {vdd} {fall3+2n} 0
+ {rise3} 0 {rise3+2n} {vdd})
Vg0 g0_source 0 pwl(0 0 1u 0 3u {vdd*bit0} {code_change} {vdd*bit0} {code_change+20n} {vdd*obit0})
Vg1 g1_source 0 pwl(0 0 1u 0 3u {vdd*bit1} {code_change} {vdd*bit1} {code_change+20n} {vdd*obit1})
Vg2 g2_source 0 pwl(0 0 1u 0 3u {vdd*bit2} {code_change} {vdd*bit2} {code_change+20n} {vdd*obit2})
Rg0 g0_source g0 100
Rg1 g1_source g1 100
Rg2 g2_source g2 100

* TONE
* 0.1 Vppd differential, about 0.4 Vppd out at code 4.
Vgate gate 0 pwl(0 0 95u 0 96u 1 {fall1+2u} 1 {fall1+3u} 0 {rise1-4u} 0 {rise1-3u} 1
+ {fall3+2u} 1 {fall3+3u} 0 {rise3-4u} 0 {rise3-3u} 1)
Bsourcep sp 0 V = vicm + 0.025 * V(gate) * sin(2 * pi * 1e6 * time)
Bsourcen sn 0 V = vicm - 0.025 * V(gate) * sin(2 * pi * 1e6 * time)

* TIME STEP
* Each pulse corner is a breakpoint, so the solver steps at 20 ns or less only where the
* tone is read, through the supply ramp and over the code change, where longer steps
* stall the solver at the decoder's latches (timestep too small).
Vstep0 step0 0 pulse(0 1 0.5u 20n 20n 20n 80n 69)
Rstep0 step0 0 1k
Vstep1 step1 0 pulse(0 1 95u 20n 20n 20n 80n 138)
Vstep2 step2 0 pulse(0 1 150u 20n 20n 20n 80n 450)
Vstep3 step3 0 pulse(0 1 186u 20n 20n 20n 80n 238)
Rstep1 step1 0 1k
Rstep2 step2 0 1k
Rstep3 step3 0 1k

.csparam fall1={fall1} rise1={rise1} stop_time={stop_time}

.control
set num_threads=1
save sp sn en outp outn vdd xdut.vctrl xdut.vg xdut.vcx xdut.md xdut.xcore.gp xdut.xcore.gn xdut.run
tran 20n $&stop_time 0 100n
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let bias_p = v(xdut.xcore.gp) - v(xdut.vg)
let bias_n = v(xdut.xcore.gn) - v(xdut.vg)

* GAIN AND OUTPUT CM
* measure/wakeup.py fits the 1 MHz tone in 1 us windows after each rising edge of EN.
let vin = v(sp) - v(sn)
wrdata wakeup.txt vin vout vcm v(en)

* HELD NODES
* Step of each held node at the falling and the rising edge of the 50 us power-down, each
* from means over one tone period, and the droop rate over the last 40 us asleep. The
* pair's gate bias is each gate against VG.
let t_fall_before = fall1 - 1e-6
let t_fall_after = fall1 + 1e-6
let t_fall_settled = fall1 + 2e-6
let t_early = fall1 + 9e-6
let t_early_end = fall1 + 10e-6
let t_late = rise1 - 1e-6
let t_rise_after = rise1 + 2e-6
let t_rise_settled = rise1 + 3e-6
let asleep_ms = (rise1 - fall1 - 10e-6) * 1000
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
