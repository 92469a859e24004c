liavga startup: supply ramp from 0 V at code 4, both loops and the bias settling
.include fixture.inc
.param code=4
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* KLU factors this circuit's matrix about 20 times faster than the default solver, which
* counts over the thousands of steps of a transient. This bench's figures came out the same
* under both (doc/notes/ci-time.md). The AC, loop and noise benches, and wakeup, keep the
* default.
.option klu

* SUPPLY RAMP
* The code pins ramp with the supply, as a CMOS driver on the same rail would.
Vdd vdd 0 pwl(0 0 1u 0 3u {vdd})
Vsourcep sp 0 {vicm}
Vsourcen sn 0 {vicm}
Vg0 g0 0 pwl(0 0 1u 0 3u {vdd*bit0})
Vg1 g1 0 pwl(0 0 1u 0 3u {vdd*bit1})
Vg2 g2 0 pwl(0 0 1u 0 3u {vdd*bit2})

* ENABLE
* EN ramps with the supply unless enable_us gives a later edge, which then takes 10 ns.
* Its driver sits on the same rail, so an edge inside the ramp reaches only the supply of
* that moment and follows it up. The record runs 130 us past the ramp or the edge.
.param enable_us=0
.param enable_start={enable_us > 0 ? enable_us*1u : 1u}
.param enable_stop={enable_us > 0 ? enable_us*1u + 10n : 3u}
.param enable_level={min(vdd, vdd*(enable_stop - 1u)/2u)}
.param enable_end={max(3u, enable_stop + 10n)}
.csparam stop_time={max(enable_us*1u, 0) + 130u}
Ven en_source 0 pwl(0 0 {enable_start} 0 {enable_stop} {enable_level} {enable_end} {vdd})

* TIME STEP
* Pulse corners are breakpoints: 20 ns steps through the ramp, and from just before EN's
* edge until RUN has risen, where longer steps stall the solver at the decoder's latches.
Vstep0 step0 0 pulse(0 1 0.5u 20n 20n 20n 80n 69)
Vstep1 step1 0 pulse(0 1 {enable_start - 0.5u} 20n 20n 20n 80n 75)
Rstep0 step0 0 1k
Rstep1 step1 0 1k

* 5 ns steps over EN's own edge, where 20 ns steps stopped the solver at slow_cold.
Vstep2 step2 0 pulse(0 1 {enable_start - 50n} 5n 5n 5n 20n 20)
Rstep2 step2 0 1k

.control
set num_threads=1
let stop = stop_time
let final_start = stop - 10u
tran 50n $&stop 0 500n

* FINAL VALUES
let vcm = (v(outp) + v(outn)) / 2
let vctrl = v(xdut.vctrl)
let gate_p = v(xdut.xcore.gp) - v(xdut.vg)
let gate_n = v(xdut.xcore.gn) - v(xdut.vg)
let source = v(xdut.rs) - (v(xdut.s1) + v(xdut.s2)) / 2
let supply = v(vdd)
let enable = v(en)
let split = v(xdut.ta) - v(xdut.tb)
meas tran supply_final avg supply from=$&final_start to=$&stop
meas tran vcm_final avg vcm from=$&final_start to=$&stop
meas tran vctrl_final avg vctrl from=$&final_start to=$&stop
meas tran gate_p_final avg gate_p from=$&final_start to=$&stop
meas tran gate_n_final avg gate_n from=$&final_start to=$&stop
meas tran source_final avg source from=$&final_start to=$&stop
meas tran vocm_final avg v(vocm) from=$&final_start to=$&stop
meas tran split_final avg split from=$&final_start to=$&stop

* START
* The later of the supply and EN reaching 90 % of the final supply.
let level_90 = 0.9 * supply_final
meas tran supply_90 when supply=level_90 rise=1
meas tran enable_90 when enable=level_90 rise=1
let t_start = max(supply_90, enable_90)

* SETTLING
* Each error crosses 5 mV for the last time when its node has settled.
let cm_error = abs(vcm - vcm_final)
let vctrl_error = abs(vctrl - vctrl_final)
let gate_p_error = abs(gate_p - gate_p_final)
let gate_n_error = abs(gate_n - gate_n_final)
let source_error = abs(source - source_final)
meas tran cm_settled when cm_error=5m cross=last
meas tran vctrl_settled when vctrl_error=5m cross=last
meas tran gate_p_settled when gate_p_error=5m cross=last
meas tran gate_n_settled when gate_n_error=5m cross=last
meas tran source_settled when source_error=5m cross=last
* A node already settled at the start counts as 0.
let cm_us = max(cm_settled - t_start, 0) * 1e6
let vctrl_us = max(vctrl_settled - t_start, 0) * 1e6
let gate_p_us = max(gate_p_settled - t_start, 0) * 1e6
let gate_n_us = max(gate_n_settled - t_start, 0) * 1e6
let source_us = max(source_settled - t_start, 0) * 1e6
print cm_us vctrl_us gate_p_us gate_n_us source_us

* REGULATION AT THE END
let cm_error_mv = (vcm_final - vocm_final) * 1000
let ota_split_mv = split_final * 1000
let vctrl_headroom_mv = (supply_final - vctrl_final) * 1000
print cm_error_mv ota_split_mv vctrl_headroom_mv
if abs(cm_error_mv) < 20 & abs(ota_split_mv) < 5 & vctrl_headroom_mv > 50
  let settle_us = max(max(max(cm_us, vctrl_us), max(gate_p_us, gate_n_us)), source_us)
  print settle_us
else
  echo "startup: a loop does not regulate at the end, so no settling time is given"
end
.endc
.end
