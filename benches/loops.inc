* liavga with its four loops brought out for a loop-gain probe: the nets and wire loads of
* spice/liavga.spice, with VCMFB split at the trim loads, VCTRL split at the OTA, the
* gm servo split at its OTA's output and MD split at the + input of ms_ota. Each loop bench
* probes one pair and joins the others.
Xdecoder g0 g1 g2 en enb1 enb2 enb3 enb4 pd pd_b vdd 0 gain_decoder
Xdrivers enb1 enb2 enb3 enb4 gt0 gt1 gt2 gt3 gt4 vctrl_load 0 gate_drivers
Xcore inp inn outp outn vcms s1 s2 gt0 gt1 gt2 gt3 gt4 vctrl_load ta tb rs vg vgb md vbt vdd 0 vga_core
Xsources outp outn s1 s2 md vcmfb_load vbt vg vdd 0 sleep sleep_b vga_sources
Xservo vg vbt vbn vbp na q vcx_load vdd 0 sleep sleep_b gm_servo
Xservo_ota q na vcx_drive vbn vdd 0 run run_b sleep_b servo_ota
Xcmfb vcms vocm vcmfb_drive vbt vg vdd 0 sleep_b cmfb_amp
Xota ta tb vctrl_drive vbn vdd 0 run run_b sleep_b replica_ota
Xms_ota md_sense vocm vg md vbn vdd 0 vgb sleep sleep_b join_b ms_ota
Xbias iref vbn vbp ta tb rs vdd 0 pd pd_b run run_b join join_b sleep sleep_b bias_mirror

Xwire_vcmfb vcmfb_load 0 cparasitic c=15f
Xwire_vbn vbn 0 cparasitic c=30f
Xwire_vbp vbp 0 cparasitic c=20f
Xwire_vbt vbt 0 cparasitic c=30f
Xwire_vg vg 0 cparasitic c=10f
Xwire_md md 0 cparasitic c=10f
Xwire_vgb vgb 0 cparasitic c=10f
Xwire_pd pd 0 cparasitic c=10f
Xwire_pd_b pd_b 0 cparasitic c=10f
Xwire_sleep sleep 0 cparasitic c=40f
Xwire_sleep_b sleep_b 0 cparasitic c=40f
Xwire_run run 0 cparasitic c=30f
Xwire_run_b run_b 0 cparasitic c=30f
Xwire_join join 0 cparasitic c=10f
Xwire_join_b join_b 0 cparasitic c=10f

* BENCH SIDE
Vdd vdd 0 {vdd}
Vreference reference 0 {vdd}
Ireference reference iref {iref}
Vocm vocm_source 0 {vocm}
Rocm vocm_source vocm 1k
Vsourcep sp 0 {vicm}
Vsourcen sn 0 {vicm}
Rsourcep sp inp 500 noisy=0
Rsourcen sn inn 500 noisy=0
Cloadp outp 0 1p
Cloadn outn 0 1p
.param code=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
Vg0 g0 0 {vdd*bit0}
Vg1 g1 0 {vdd*bit1}
Vg2 g2 0 {vdd*bit2}
Ven en 0 {vdd}

* PROBE
* Middlebrook's double injection: Vprobe in series from the driving side to the load,
* Iprobe into the load side. Tv = -v(drive)/v(load) with the voltage injected,
* Ti = i(drive)/i(load) with the current injected, T = (Tv Ti - 1)/(Tv + Ti + 2).
Vprobe probe_load probe_drive dc 0 ac 1
Iprobe 0 probe_load dc 0 ac 0

.include ../build/rtl/gain_decoder.spice
