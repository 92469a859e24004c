liavga powerdown: supply current and bias levels with EN low, from the supply ramp or from operation
.include fixture.inc
.param code=4
.param from_operation=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* KLU factors this circuit's matrix about 20 times faster than the default solver, which
* counts over the thousands of steps of a transient. This bench's figures came out the same
* under both (doc/notes/ci-time.md). The AC, loop and noise benches, and wakeup, keep the
* default.
.option klu

* Start the operating point with gmin stepping, as the enabled amplifier needs.
.option noopiter

* SUPPLY RAMP OR OPERATION
* With from_operation=0, EN stays low from the start of a supply ramp, so the core is never
* enabled. With from_operation=1, the run starts from the operating point with EN high and
* EN falls at 5 us, so the held nodes sit at their working values. The tone keeps running,
* as it would from a receiver's front end.
.param start={from_operation ? vdd : 0}
Vdd vdd 0 pwl(0 {start} 1u {start} 3u {vdd})
Vsourcep sp 0 sin({vicm} 0.025 1meg)
Vsourcen sn 0 sin({vicm} -0.025 1meg)
Vg0 g0 0 pwl(0 {start*bit0} 1u {start*bit0} 3u {vdd*bit0})
Vg1 g1 0 pwl(0 {start*bit1} 1u {start*bit1} 3u {vdd*bit1})
Vg2 g2 0 pwl(0 {start*bit2} 1u {start*bit2} 3u {vdd*bit2})
Ven en_source 0 pwl(0 {start} 5u {start} 5.02u 0)

* Pulse corners are breakpoints, for 20 ns steps through the ramp and EN's fall, where
* longer steps stall the solver at the decoder's latches.
Vstep0 step0 0 pulse(0 1 0.5u 20n 20n 20n 80n 69)
Rstep0 step0 0 1k

.control
set num_threads=1
save vdd iref outp outn vdd#branch xdut.vbn xdut.vbp xdut.vbt xdut.vcmfb xdut.xsources.vbpt
+ xdut.pd xdut.pd_b xdut.run xdut.vctrl xdut.vg xdut.vcx xdut.md
tran 20n 40u 0 100n

* SUPPLY CURRENT
* Mean over a window well after the ramp and EN's fall, so neither edge's charging current
* is counted.
let supply_current = -i(vdd)
meas tran idd avg supply_current from=20u to=40u
let idd_ua = idd * 1e6
print idd_ua

* LEVELS
meas tran vbn_level avg v(xdut.vbn) from=30u to=40u
meas tran vbp_level avg v(xdut.vbp) from=30u to=40u
meas tran vbt_level avg v(xdut.vbt) from=30u to=40u
meas tran vbpt_level avg v(xdut.xsources.vbpt) from=30u to=40u
meas tran vcmfb_level avg v(xdut.vcmfb) from=30u to=40u
meas tran run_level avg v(xdut.run) from=30u to=40u
meas tran outp_level avg v(outp) from=30u to=40u
meas tran outn_level avg v(outn) from=30u to=40u
meas tran iref_level avg v(iref) from=30u to=40u
meas tran supply_level avg v(vdd) from=30u to=40u
let vbn_mv = vbn_level * 1000
let vbp_headroom_mv = (supply_level - vbp_level) * 1000
let vbt_mv = vbt_level * 1000
let vbpt_headroom_mv = (supply_level - vbpt_level) * 1000
let vcmfb_headroom_mv = (supply_level - vcmfb_level) * 1000
let run_mv = run_level * 1000
let outp_mv = outp_level * 1000
let outn_mv = outn_level * 1000
let iref_mv = iref_level * 1000
print vbn_mv vbp_headroom_mv vbt_mv vbpt_headroom_mv vcmfb_headroom_mv run_mv
print outp_mv outn_mv iref_mv
.endc
.end
