* liavga bench fixture: reference current, VOCM, 1 kOhm source, 1 pF loads
Xdut vdd 0 inp inn outp outn vocm iref g0 g1 g2 en liavga

* REFERENCE CURRENT
* Fed from its own supply so that the supply current of VDD is the IP's alone.
Vreference reference 0 {vdd}
Ireference reference iref {iref}

* OUTPUT COMMON-MODE REFERENCE
Vocm vocm_source 0 {vocm}
Rocm vocm_source vocm 1k

* ENABLE
* Each bench drives en_source, through the pin's driver resistance.
Ren en_source en 100

* SOURCE AND LOAD
* The source resistors are noiseless, so .noise gives the amplifier's own input noise.
Rsourcep sp inp 500 noisy=0
Rsourcen sn inn 500 noisy=0
Cloadp outp 0 1p
Cloadn outn 0 1p

.include ../spice/liavga.spice
.include ../build/rtl/gain_decoder.spice
