liavga servo: gm servo loop gain with the loop closed, broken at its OTA output
.include loops.inc

* Start the operating point with gmin stepping. Plain Newton from zero never converges
* on this circuit, and its 100 failed iterations cost more than the stepping itself.
.option noopiter

Vjoin_cmfb vcmfb_load vcmfb_drive 0
Vjoin_replica vctrl_load vctrl_drive 0
Vjoin_drain md_sense md 0
Rprobe_drive vcx_drive probe_drive 0.001
Rprobe_load probe_load vcx_load 0.001
.control
set num_threads=1
op
let tail_ua = @n.xsources.xm3.nsg13_lv_nmos[ids] * 1e6
print tail_ua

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
.endc
.end
