liavga startup: supply ramp from 0 V at code 4, both loops settling
.include fixture.inc
.param code=4
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* SUPPLY RAMP
* The code pins ramp with the supply, as a CMOS driver on the same rail would.
Vdd vdd 0 pwl(0 0 1u 0 3u {vdd})
Vsourcep sp 0 {vicm}
Vsourcen sn 0 {vicm}
Vg0 g0 0 pwl(0 0 1u 0 3u {vdd*bit0})
Vg1 g1 0 pwl(0 0 1u 0 3u {vdd*bit1})
Vg2 g2 0 pwl(0 0 1u 0 3u {vdd*bit2})
Ven en_source 0 pwl(0 0 1u 0 3u {vdd})

.control
set num_threads=1
tran 20n 200u 0 50n
let vcm = (v(outp) + v(outn)) / 2
let vctrl = v(xdut.vctrl)
let supply = v(vdd)
meas tran supply_final avg supply from=190u to=200u
let supply_90 = 0.9 * supply_final
meas tran t90 when supply=supply_90 rise=1
meas tran vcm_final avg vcm from=190u to=200u
meas tran vctrl_final avg vctrl from=190u to=200u
meas tran vocm_final avg v(vocm) from=190u to=200u
let split = v(xdut.ta) - v(xdut.tb)
meas tran split_final avg split from=190u to=200u

* SETTLING
* Each error crosses 5 mV for the last time when its loop has settled.
let cm_error = abs(vcm - vcm_final)
let vctrl_error = abs(vctrl - vctrl_final)
meas tran cm_settled when cm_error=5m cross=last
meas tran vctrl_settled when vctrl_error=5m cross=last

let cm_error_mv = (vcm_final - vocm_final) * 1000
let ota_split_mv = split_final * 1000
let vctrl_headroom_mv = (supply_final - vctrl_final) * 1000
print cm_error_mv ota_split_mv vctrl_headroom_mv
if abs(cm_error_mv) < 20 & abs(ota_split_mv) < 5 & vctrl_headroom_mv > 50
  let settle_us = (max(cm_settled, vctrl_settled) - t90) * 1e6
  print settle_us
else
  echo "startup: a loop does not regulate at the end, so no settling time is given"
end
.endc
.end
