liavga offset: output offset over gain, inputs at the common mode
.include fixture.inc
.param code=4
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* Start the operating point with gmin stepping. Plain Newton from zero never converges
* on this circuit, and its 100 failed iterations cost more than the stepping itself.
.option noopiter

Vdd vdd 0 {vdd}
Vsourcep sp 0 dc {vicm} ac 0.5
Vsourcen sn 0 dc {vicm} ac -0.5
Vg0 g0 0 {vdd*bit0}
Vg1 g1 0 {vdd*bit1}
Vg2 g2 0 {vdd*bit2}
Ven en_source 0 {vdd}

.control
set num_threads=1
op
let offset_out = v(outp) - v(outn)
set offset_out = $&offset_out
ac lin 1 1e6 1e6
let gain = real(v(outp) - v(outn))
let vos_mv = $offset_out / gain * 1000
print vos_mv gain
.endc
.end
