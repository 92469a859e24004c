liavga replica: replica loop gain with the loop closed, broken at the OTA output
.include loops.inc

* Start the operating point with gmin stepping. Plain Newton from zero never converges
* on this circuit, and its 100 failed iterations cost more than the stepping itself.
.option noopiter
.param op_only=0
.csparam op_only={op_only}

Vjoin_servo vcx_load vcx_drive 0
Vjoin_drain md_sense md 0
Vjoin vcmfb_load vcmfb_drive 0
Rprobe_drive vctrl_drive probe_drive 0.001
Rprobe_load probe_load vctrl_load 0.001
.control
set num_threads=1
op

* REPLICA CENTRING AND HEADROOM
* The replica unit's channel midpoint and RS both follow the mean of S1 and S2.
let vs = (v(s1) + v(s2)) / 2
let midpoint_mv = ((v(xcore.ra0) + v(xcore.rb0)) / 2 - vs) * 1000
let rs_mv = (v(rs) - vs) * 1000
let headroom_v = v(vdd) - v(vctrl_load)
let ota_offset_mv = (v(ta) - v(tb)) * 1000

* REPLICA SPLIT
* The OTA's static error sets R_U, so it is given against the drop across the replica.
let replica_drop_mv = (v(xcore.topa) - v(xcore.x)) * 1000
let split_pct = 100 * ota_offset_mv / replica_drop_mv
print midpoint_mv rs_mv headroom_v ota_offset_mv replica_drop_mv split_pct

* LOOP GAIN
* The mismatch samples read the split alone, and set op_only to skip the two sweeps.
if op_only = 0
ac dec 40 10 10g
let tv = -v(probe_drive) / v(probe_load)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 10g
let into_drive = i(vprobe)
let ti = into_drive / (1 - into_drive)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
meas ac dc_gain_db find loop_db at=10
meas ac dc_phase_deg find loop_phase at=10
let pm_deg = 180 + phase_at_unity
let unity_mhz = unity_hz / 1e6
print pm_deg unity_mhz dc_gain_db
end
.endc
.end
