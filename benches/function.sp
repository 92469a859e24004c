liavga function: supply ramp, 1 MHz tone, codes 0 to 4 stepped on the pins
.include fixture.inc
.param code=0

* KLU factors this circuit's matrix about 20 times faster than the default solver, which
* counts over the thousands of steps of a transient. This bench's figures came out the same
* under both (doc/notes/ci-time.md). The AC, loop and noise benches, and wakeup, keep the
* default.
.option klu

* SUPPLY RAMP
* Pulse corners are breakpoints, for 20 ns steps through the ramp, where longer steps stall
* the solver at the decoder's latches.
Vdd vdd 0 pwl(0 0 5u {vdd})
Ven en_source 0 pwl(0 0 5u {vdd})
Vstep0 step0 0 pulse(0 1 0 20n 20n 20n 80n 100)
Rstep0 step0 0 1k

* CODE PINS
* Code 0 is held until 100 us after the supply's 90 % point, the start-up row's limit, so
* the gate bias has settled before it is read. Each later code dwells 25 us, long enough
* for VCTRL to recover from the charge shared with a newly enabled group.
Vg0 g0_source 0 pwl(0 0 110u 0 110.02u {vdd} 135u {vdd} 135.02u 0 160u 0 160.02u {vdd} 185u {vdd} 185.02u 0)
Vg1 g1_source 0 pwl(0 0 135u 0 135.02u {vdd} 185u {vdd} 185.02u 0)
Vg2 g2_source 0 pwl(0 0 185u 0 185.02u {vdd})
Rg0 g0_source g0 100
Rg1 g1_source g1 100
Rg2 g2_source g2 100

* Pulse corners hold 20 ns steps over each code change, where longer steps into the edge
* stall the solver at the decoder's latches.
Vstep1 step1 0 pulse(0 1 109.5u 20n 20n 20n 80n 13)
Vstep2 step2 0 pulse(0 1 134.5u 20n 20n 20n 80n 13)
Vstep3 step3 0 pulse(0 1 159.5u 20n 20n 20n 80n 13)
Vstep4 step4 0 pulse(0 1 184.5u 20n 20n 20n 80n 13)
Rstep1 step1 0 1k
Rstep2 step2 0 1k
Rstep3 step3 0 1k
Rstep4 step4 0 1k

* TONE
* 0.1 Vppd differential in, so code 4 gives about 0.4 Vppd out. The tone is on for the
* last 3 us of each code and read over its last 2 us, so the solver can take long steps
* in between. It starts at a peak (a cosine) to avoid leaving a DC step on the coupling
* capacitors, which would decay through the 1 Mohm gate bias across the window.
Vgate tone_gate 0 pwl(0 0 105u 0 105.001u 1 108u 1 108.001u 0 130u 0 130.001u 1 133u 1 133.001u 0
+ 155u 0 155.001u 1 158u 1 158.001u 0 180u 0 180.001u 1 183u 1 183.001u 0 205u 0 205.001u 1)
Bsourcep sp 0 V = {vicm} + 0.025 * v(tone_gate) * cos(2 * pi * 1e6 * time)
Bsourcen sn 0 V = {vicm} - 0.025 * v(tone_gate) * cos(2 * pi * 1e6 * time)

* STEP CONTROL
* A 4 MHz tone into a dummy RC, on with the measured tone, holds the time step near 9 ns
* in the windows, so the peaks are resolved. A tran tmax would hold it there everywhere.
Bpace pace 0 V = v(tone_gate) * sin(2 * pi * 4e6 * time)
Rpace pace pace_rc 1k
Cpace pace_rc 0 1p

.control
set num_threads=1
save sp sn outp outn vocm
tran 20n 208u 0 1u
let vin = v(sp) - v(sn)
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
set codes_ok = 0
foreach code 0 1 2 3 4
  let stop = 108e-6 + 25e-6 * $code
  let start = stop - 2e-6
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
