liavga hd3: 2 MHz tone at 0.4 Vppd differential output
.include fixture.inc
.param code=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* TONE
* The amplitude is set from the gain measured at 2 MHz in this run, and the post script
* prints no figure unless the output reaches 0.4 Vppd within 2 %.
.param amplitude=0
Vdd vdd 0 {vdd}
Vsourcep sp 0 dc {vicm} ac 0.5 sin({vicm} {amplitude} 2meg)
Vsourcen sn 0 dc {vicm} ac -0.5 sin({vicm} {-amplitude} 2meg)
Vg0 g0 0 {vdd*bit0}
Vg1 g1 0 {vdd*bit1}
Vg2 g2 0 {vdd*bit2}
Ven en_source 0 {vdd}

.control
set numdgt=15

* GAIN AT THE TONE
op
ac lin 1 2meg 2meg
let gain_2mhz = mag(v(outp) - v(outn))
let gain_2mhz_db = db(gain_2mhz)
let drive = 0.1 / gain_2mhz
let input_mvpp = 4000 * drive
print gain_2mhz_db input_mvpp
set drive_ac = $&drive
alterparam amplitude = $drive_ac
reset

* TONE
* A first run corrects the drive for the large-signal gain, which can differ from the AC
* gain by a few percent at code 0 when cold; the second run is the one measured.
save outp outn xdut.vctrl xdut.s1 xdut.s2 @n.xdut.xsources.xm3.nsg13_lv_nmos[vdss] @n.xdut.xsources.xm4.nsg13_lv_nmos[vdss]
tran 1n 6u 0 1n
let first = v(outp) - v(outn)
meas tran first_top max first from=5u to=6u
meas tran first_bottom min first from=5u to=6u
let drive = $drive_ac * 0.4 / (first_top - first_bottom)
let tone_mvpp = 4000 * drive
print tone_mvpp
set drive_tran = $&drive
alterparam amplitude = $drive_tran
reset
tran 1n 6u 0 1n

* HEADROOM
* Smallest Vds of the pair, and Vds less Vdsat of the tails, over the last period. The pair
* sits in the drawn core, whose devices have no names to probe once it is extracted.
let vds_pair_p = v(outn) - v(xdut.s1)
let vds_pair_n = v(outp) - v(xdut.s2)
let margin_tail_p = v(xdut.s1) - @n.xdut.xsources.xm3.nsg13_lv_nmos[vdss]
let margin_tail_n = v(xdut.s2) - @n.xdut.xsources.xm4.nsg13_lv_nmos[vdss]
meas tran pair_min_p min vds_pair_p from=5.5u to=6u
meas tran pair_min_n min vds_pair_n from=5.5u to=6u
meas tran tail_min_p min margin_tail_p from=5.5u to=6u
meas tran tail_min_n min margin_tail_n from=5.5u to=6u
let pair_vds_mv = min(pair_min_p, pair_min_n) * 1000
let tail_margin_mv = min(tail_min_p, tail_min_n) * 1000
print pair_vds_mv tail_margin_mv

let vout = v(outp) - v(outn)
wrdata hd3.txt vout xdut.vctrl
.endc
.end
