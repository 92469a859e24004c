liavga psrr: supply to differential output at 1 MHz, code 4
.include fixture.inc
.param code=4
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* Start the operating point with gmin stepping. Plain Newton from zero never converges
* on this circuit, and its 100 failed iterations cost more than the stepping itself.
.option noopiter

Vdd vdd 0 dc {vdd} ac 1
Vsourcep sp 0 {vicm}
Vsourcen sn 0 {vicm}
Vg0 g0 0 {vdd*bit0}
Vg1 g1 0 {vdd*bit1}
Vg2 g2 0 {vdd*bit2}
Ven en_source 0 {vdd}

.control
set num_threads=1
ac lin 1 1e6 1e6
let psrr_db = -db(v(outp) - v(outn))
print psrr_db
.endc
.end
