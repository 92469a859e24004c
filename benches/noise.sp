liavga noise: input-referred noise density at 1 MHz, code 4, from .noise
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
ac lin 1 1e6 1e6
let gain = mag(v(outp) - v(outn))
set gain = $&gain

* The output noise is referred through the differential gain, so the choice of the
* one source that .noise needs does not matter.
noise v(outp,outn) vsourcep lin 1 1e6 1e6
setplot noise1
let en_nv = onoise_spectrum / $gain * 1e9
let out_nv = onoise_spectrum * 1e9
print en_nv out_nv
.endc
.end
