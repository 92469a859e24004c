liavga hd3: 2 MHz tone at 0.4 Vppd differential output
.include fixture.inc
.param code=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* Start the operating point with gmin stepping. Plain Newton from zero never converges
* on this circuit, and its 100 failed iterations cost more than the stepping itself.
.option noopiter

* KLU factors this circuit's matrix about 20 times faster than the default solver. This
* bench's figures came out the same under both (doc/notes/ci-time.md).
.option klu

* TONE
* The amplitude is set from the gain measured at 2 MHz in this run, and the post script
* prints no figure unless the output reaches 0.4 Vppd within 2 %. The tone starts at
* its peak after the operating point (a cosine from t > 0), which leaves no DC step on
* the coupling capacitors. A sine from zero left one of 1 % of the amplitude, whose decay
* through the 1 Mohm gate bias read as up to 0.4 dB of false HD3.
.param amplitude=0
Vdd vdd 0 {vdd}
Vsourcep sp_bias 0 dc {vicm} ac 0.5
Vsourcen sn_bias 0 dc {vicm} ac -0.5
Btonep sp sp_bias V = {amplitude} * cos(2 * pi * 2e6 * time) * (time > 0)
Btonen sn sn_bias V = {-amplitude} * cos(2 * pi * 2e6 * time) * (time > 0)
Vg0 g0 0 {vdd*bit0}
Vg1 g1 0 {vdd*bit1}
Vg2 g2 0 {vdd*bit2}
Ven en_source 0 {vdd}

.control
set num_threads=1
set numdgt=15

* GAIN AT THE TONE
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
* gain by a few percent at code 0 when cold; the second run is the one measured. The
* post script reads the last 4 periods, 1 to 3 us, after the loops have taken up the tone.
save outp outn xdut.vctrl xdut.s1 xdut.s2 @n.xdut.xsources.xm3.nsg13_lv_nmos[vdss] @n.xdut.xsources.xm4.nsg13_lv_nmos[vdss]
tran 1n 1.5u 0 4n
let first = v(outp) - v(outn)
meas tran first_top max first from=1u to=1.5u
meas tran first_bottom min first from=1u to=1.5u
let drive = $drive_ac * 0.4 / (first_top - first_bottom)
let tone_mvpp = 4000 * drive
print tone_mvpp
set drive_tran = $&drive
alterparam amplitude = $drive_tran
reset
tran 1n 3u 0 4n

* HEADROOM
* Smallest Vds of the pair, and Vds less Vdsat of the tails, over the last period. The pair
* sits in the drawn core, whose devices have no names to probe once it is extracted.
let vds_pair_p = v(outn) - v(xdut.s1)
let vds_pair_n = v(outp) - v(xdut.s2)
let margin_tail_p = v(xdut.s1) - @n.xdut.xsources.xm3.nsg13_lv_nmos[vdss]
let margin_tail_n = v(xdut.s2) - @n.xdut.xsources.xm4.nsg13_lv_nmos[vdss]
meas tran pair_min_p min vds_pair_p from=2.5u to=3u
meas tran pair_min_n min vds_pair_n from=2.5u to=3u
meas tran tail_min_p min margin_tail_p from=2.5u to=3u
meas tran tail_min_n min margin_tail_n from=2.5u to=3u
let pair_vds_mv = min(pair_min_p, pair_min_n) * 1000
let tail_margin_mv = min(tail_min_p, tail_min_n) * 1000
print pair_vds_mv tail_margin_mv

let vout = v(outp) - v(outn)
wrdata hd3.txt vout xdut.vctrl
.endc
.end
