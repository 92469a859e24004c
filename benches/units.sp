vga_core units: S1 to S2 resistance at each code against the reference string
* Ports: INP INN OUTP OUTN VCMS S1 S2 GT0 GT1 GT2 GT3 GT4 VCTRL TA TB RS VG VBT VDD VSS.
* VG and VBT are held at 0 V, so M1, M2, MS and MSN are off.

* COUNTS
* As in xschem/make_vga_core.py; the unit is R_U = replica_units * R_REF, with
* R_REF = ref_segments / ref_strings * R_seg. Lift and RX segments are in parallel.
.param group0 = 4
.param group1 = 3.5
.param group2 = 5.5
.param group3 = 10.5
.param group4 = 22
.param replica_units = 2
.param ref_strings = 2
.param ref_segments = 3
.param lift_segments = 2
.param rx_segments = 4
* The control section reads the group counts through .csparam.
.csparam group0 = {group0}
.csparam group1 = {group1}
.csparam group2 = {group2}
.csparam group3 = {group3}
.csparam group4 = {group4}

* Branch currents of bias_mirror: MPA and MPB into TA and TB, MPX (ITX) into RS.
.param ireplica = 15u
.param isource = 45u

Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vvg vg 0 0
Vvcms vcms 0 0.65

* REPLICA SERVO
* The loop that replica_ota closes: equal currents into TA and TB, and VCTRL is where TA
* equals TB, found by two DC sweeps, since a servo source in the operating point did not
* converge at fast_hot. The branch currents lift X to about 0.15 V and RS to about 0.3 V.
Xservo vss vss sp sn vcms sx sx vss vss vss vss vss vctrl ta tb rs vg vg vss vss vdd vss vga_core
Vservo_s sx 0 0.3
* The branch sources give out near VDD as the PMOS mirror does, so TA stays finite while
* the sweep holds the replica off (a plain source left TA open at slow_cold).
Bta 0 ta I = {ireplica} * tanh((v(vdd) - v(ta)) / 0.05)
Btb 0 tb I = {ireplica} * tanh((v(vdd) - v(tb)) / 0.05)
Irs 0 rs {isource}
Vvctrl vctrl 0 0.8
Bservo servo 0 V = v(ta) - v(tb)

* SEGMENT
* rppd reads a few percent higher at fast_hot 0.3 V above the substrate than near it, so
* R_seg is taken where RREF works: X lifted as in the servo, ireplica through the lift and
* RREF, and TA, with no current in its lift or the replica, reading X. RS takes the
* replica's current too, so X carries what it carries in the servo. Its replica is held on
* from VDD, so TA reads X at every point of the sweeps.
Xsegment vss vss gp gn vcms gx gx vss vss vss vss vss vdd gta gtb grs vg vg vss vss vdd vss vga_core
Vsegment_s gx 0 0.3
Itb_segment 0 gtb {ireplica}
Irs_segment 0 grs {isource + ireplica}
Bsegment rseg 0 V = (v(gtb) - v(gta)) / ({ireplica * (1 / lift_segments + ref_segments / ref_strings)})
Bunit runit 0 V = {replica_units * ref_segments / ref_strings} * v(rseg)

* CODES
* Code k drives GT0 to GTk from VCTRL. S2 sits at the servo's X, from RS less the RX drop,
* and S1 one replica drop above it, so every triode works where the replica's do. The
* copies' TA, TB and RS sit at VSS.
Bx x 0 V = v(rs) - {isource} * v(rseg) / {rx_segments}
Bs1 s1 0 V = v(x) + {ireplica} * v(runit) / {replica_units}
Econ on 0 vctrl 0 1
X0 vss vss o0p o0n vcms c0s1 c0s2 on vss vss vss vss vctrl vss vss vss vg vg vss vss vdd vss vga_core
X1 vss vss o1p o1n vcms c1s1 c1s2 on on vss vss vss vctrl vss vss vss vg vg vss vss vdd vss vga_core
X2 vss vss o2p o2n vcms c2s1 c2s2 on on on vss vss vctrl vss vss vss vg vg vss vss vdd vss vga_core
X3 vss vss o3p o3n vcms c3s1 c3s2 on on on on vss vctrl vss vss vss vg vg vss vss vdd vss vga_core
X4 vss vss o4p o4n vcms c4s1 c4s2 on on on on on vctrl vss vss vss vg vg vss vss vdd vss vga_core
V0s1 s1 c0s1 0
V0s2 x c0s2 0
V1s1 s1 c1s1 0
V1s2 x c1s2 0
V2s1 s1 c2s1 0
V2s2 x c2s2 0
V3s1 s1 c3s1 0
V3s2 x c3s2 0
V4s1 s1 c4s1 0
V4s2 x c4s2 0

.control
set num_threads=1
dc vvctrl 0.3 1.6 0.05
meas dc coarse when v(servo)=0
let low = coarse - 0.05
let high = coarse + 0.05
dc vvctrl $&low $&high 0.002
meas dc fine when v(servo)=0
alter vvctrl dc = fine
op

* UNITS ON AT EACH CODE
let units = vector(5)
let units[0] = group0
let units[1] = units[0] + group1
let units[2] = units[1] + group2
let units[3] = units[2] + group3
let units[4] = units[3] + group4

let current = vector(5)
let current[0] = i(v0s1)
let current[1] = i(v1s1)
let current[2] = i(v2s1)
let current[3] = i(v3s1)
let current[4] = i(v4s1)
let error_pct = (units * (v(s1) - v(x)) / current / v(runit) - 1) * 100
let error0_pct = error_pct[0]
let error1_pct = error_pct[1]
let error2_pct = error_pct[2]
let error3_pct = error_pct[3]
let error4_pct = error_pct[4]
let ratio_error_pct = maximum(abs(error_pct))
let vctrl_v = v(vctrl)
let x_v = v(x)
let rseg_kohm = v(rseg) / 1000
let servo_uv = v(servo) * 1e6
print vctrl_v x_v rseg_kohm servo_uv
print error0_pct error1_pct error2_pct error3_pct error4_pct
print ratio_error_pct
.endc
.end
