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
.param ref_start=100u fall1=106u rise1=156u fall2=176u rise2=177u
.param fall3=192u code_change=195u rise3=204u final_start=226u stop_time=231u
Vdd vdd 0 pwl(0 0 1u 0 3u {vdd})
Ven en_source 0 pwl(0 0 1u 0 3u {vdd} {fall1} {vdd} {fall1+2n} 0 {rise1} 0 {rise1+2n} {vdd}
+ {fall2} {vdd} {fall2+2n} 0 {rise2} 0 {rise2+2n} {vdd} {fall3} {vdd} {fall3+2n} 0
+ {rise3} 0 {rise3+2n} {vdd})
Vg0 g0_source 0 pwl(0 0 1u 0 3u {vdd*bit0} {code_change} {vdd*bit0} {code_change+2n} {vdd*obit0})
Vg1 g1_source 0 pwl(0 0 1u 0 3u {vdd*bit1} {code_change} {vdd*bit1} {code_change+2n} {vdd*obit1})
Vg2 g2_source 0 pwl(0 0 1u 0 3u {vdd*bit2} {code_change} {vdd*bit2} {code_change+2n} {vdd*obit2})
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
* Each triangle's corners are breakpoints, so the solver steps at 20 ns or less only where
* the tone is read.
Vstep1 step1 0 pulse(0 1 95u 20n 20n 0 40n 325)
Vstep2 step2 0 pulse(0 1 152u 20n 20n 0 40n 1000)
Vstep3 step3 0 pulse(0 1 200u 20n 20n 0 40n 775)
Rstep1 step1 0 1k
Rstep2 step2 0 1k
Rstep3 step3 0 1k

.csparam ref_start={ref_start} fall1={fall1} rise1={rise1} rise2={rise2} rise3={rise3}
.csparam final_start={final_start} stop_time={stop_time}

.control
set num_threads=1
save outp outn vdd xdut.vctrl xdut.vg xdut.vcx xdut.md xdut.gp xdut.gn xdut.run
tran 20n $&stop_time 0 500n
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let bias_p = v(xdut.gp) - v(xdut.vg)
let bias_n = v(xdut.gn) - v(xdut.vg)

* REFERENCES
* The gain that the amplifier had before it slept, and for the moved code the gain at the
* end of the run.
let ref_stop = ref_start + 5e-6
meas tran ref_pp pp vout from=$&ref_start to=$&ref_stop
meas tran ref_cm avg vcm from=$&ref_start to=$&ref_stop
meas tran final_pp pp vout from=$&final_start to=$&stop_time
meas tran final_cm avg vcm from=$&final_start to=$&stop_time

* SETTLING
* 1 us windows every 0.25 us after each rising edge. The settle time is the end of the last
* window off by more than 0.1 dB in gain or 5 mV in output CM, from EN's edge.
foreach case 1 2 3
  if $case = 1
    let edge = rise1
    let span = 19e-6
    let pp0 = ref_pp
    let cm0 = ref_cm
  end
  if $case = 2
    let edge = rise2
    let span = 14e-6
    let pp0 = ref_pp
    let cm0 = ref_cm
  end
  if $case = 3
    let edge = rise3
    let span = 21e-6
    let pp0 = final_pp
    let cm0 = final_cm
  end
  let last_bad = edge
  let windows = floor((span - 1e-6) / 0.25e-6) + 1
  let k = 0
  while k < windows
    let start = edge + k * 0.25e-6
    let stop = start + 1e-6
    meas tran window_pp pp vout from=$&start to=$&stop
    meas tran window_cm avg vcm from=$&start to=$&stop
    let gain_error = abs(20 * log10(window_pp / pp0))
    let cm_error = abs(window_cm - cm0)
    if gain_error > 0.1 | cm_error > 5e-3
      let last_bad = stop
    end
    let k = k + 1
  end
  let settle_$case = (last_bad - edge) * 1e6
  if last_bad > edge + span - 0.5e-6
    echo "wakeup: case $case has not settled at the end of its span"
    let settle_$case = -1
  end
end
let wakeup_us = settle_1
let recovery_1us_us = settle_2
let code_change_us = settle_3
let gain_before_db = 20 * log10(ref_pp / 0.1)
let gain_moved_db = 20 * log10(final_pp / 0.1)
print gain_before_db gain_moved_db recovery_1us_us code_change_us
if wakeup_us >= 0
  print wakeup_us
end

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
