liavga power: mean supply power at codes 0 and 4 with a 1 MHz tone
.include fixture.inc
.param code=0

* Start the operating point with gmin stepping. Plain Newton from zero never converges
* on this circuit, and its 100 failed iterations cost more than the stepping itself.
.option noopiter

Vdd vdd 0 {vdd}
Vsourcep sp 0 sin({vicm} 0.025 1meg)
Vsourcen sn 0 sin({vicm} -0.025 1meg)
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2_source 0 pwl(0 0 20u 0 20.02u {vdd})
Ven en_source 0 {vdd}
Rg2 g2_source g2 100

.control
set num_threads=1
tran 5n 40u 0 50n
let supply_power = -v(vdd) * i(vdd)
meas tran power_code0 avg supply_power from=10u to=20u
meas tran power_code4 avg supply_power from=30u to=40u
let p0_mw = power_code0 * 1000
let p4_mw = power_code4 * 1000
let p_mw = max(p0_mw, p4_mw)
print p0_mw p4_mw p_mw
.endc
.end
