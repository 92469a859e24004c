liavga function: supply ramp, 1 MHz tone, codes 0 to 4 stepped on the pins
.include fixture.inc
.param code=0

* SUPPLY RAMP AND TONE
* 0.1 Vppd differential in, so code 4 gives about 0.4 Vppd out.
Vdd vdd 0 pwl(0 0 5u {vdd})
Vsourcep sp 0 sin({vicm} 0.025 1meg)
Vsourcen sn 0 sin({vicm} -0.025 1meg)

* CODE PINS
* Each code dwells 25 us, long enough for VCTRL to recover from the charge shared
* with a newly enabled group.
Vg0 g0_source 0 pwl(0 0 70u 0 70.001u {vdd} 95u {vdd} 95.001u 0 120u 0 120.001u {vdd} 145u {vdd} 145.001u 0)
Vg1 g1_source 0 pwl(0 0 95u 0 95.001u {vdd} 145u {vdd} 145.001u 0)
Vg2 g2_source 0 pwl(0 0 145u 0 145.001u {vdd})
Ven en_source 0 pwl(0 0 5u {vdd})
Rg0 g0_source g0 100
Rg1 g1_source g1 100
Rg2 g2_source g2 100

.control
tran 5n 170u 0 5n
let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
set codes_ok = 0
foreach code 0 1 2 3 4
  let stop = 70e-6 + 25e-6 * $code
  let start = stop - 5e-6
  meas tran out_pp_$code pp vout from=$&start to=$&stop
  meas tran in_pp_$code pp vin from=$&start to=$&stop
  meas tran cm_$code avg vcm from=$&start to=$&stop
  meas tran ref_$code avg v(vocm) from=$&start to=$&stop
  let gain_db_$code = db(out_pp_$code / in_pp_$code)
  let cm_err_mv_$code = (cm_$code - ref_$code) * 1000
  print gain_db_$code cm_err_mv_$code
  if abs(gain_db_$code - 3 * $code) <= 1
    if abs(cm_err_mv_$code) <= 20
      let count = $codes_ok + 1
      set codes_ok = $&count
    end
  end
end
let codes_ok = $codes_ok
print codes_ok
.endc
.end
