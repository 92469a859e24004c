* liavga top level: leaf cells from xschem, decoder from yosys, wire loads estimated
.subckt liavga VDD VSS INP INN OUTP OUTN VOCM IREF G0 G1 G2 EN

* BLOCKS
* The blocks power down on SLEEP, which bias_mirror raises only once RUN and JOIN have
* fallen, so on any EN pulse the loops hold and the pair's gates leave VG before the bias goes.
Xdecoder G0 G1 G2 EN ENB1 ENB2 ENB3 ENB4 PD PD_B VDD VSS gain_decoder
Xdrivers ENB1 ENB2 ENB3 ENB4 GT0 GT1 GT2 GT3 GT4 VCTRL VSS gate_drivers
Xcore INP INN OUTP OUTN VCMS S1 S2 GT0 GT1 GT2 GT3 GT4 VCTRL TA TB RS VG VGB MD VBT VDD VSS vga_core
Xsources OUTP OUTN S1 S2 MD VCMFB VBT VG VDD VSS SLEEP SLEEP_B vga_sources
Xservo VG VBT VBN VBP NA Q VCX VDD VSS SLEEP SLEEP_B gm_servo
Xservo_ota Q NA VCX VBN VDD VSS RUN RUN_B SLEEP_B servo_ota
Xcmfb VCMS VOCM VCMFB VBT VG VDD VSS SLEEP_B cmfb_amp
Xota TA TB VCTRL VBN VDD VSS RUN RUN_B SLEEP_B replica_ota
Xms_ota MD VOCM VG MD VBN VDD VSS VGB SLEEP SLEEP_B JOIN_B ms_ota
Xbias IREF VBN VBP TA TB RS VDD VSS PD PD_B RUN RUN_B JOIN JOIN_B SLEEP SLEEP_B bias_mirror

* WIRE LOADS
* Estimates for the bias routing between blocks. The nets that run across the array are
* in the extracted vga_core.
Xwire_vcmfb VCMFB VSS cparasitic c=15f
Xwire_vbn VBN VSS cparasitic c=30f
Xwire_vbp VBP VSS cparasitic c=20f
Xwire_vbt VBT VSS cparasitic c=30f
Xwire_vg VG VSS cparasitic c=10f
Xwire_md MD VSS cparasitic c=10f
Xwire_vgb VGB VSS cparasitic c=10f
Xwire_pd PD VSS cparasitic c=10f
Xwire_pd_b PD_B VSS cparasitic c=10f
Xwire_sleep SLEEP VSS cparasitic c=40f
Xwire_sleep_b SLEEP_B VSS cparasitic c=40f
Xwire_run RUN VSS cparasitic c=30f
Xwire_run_b RUN_B VSS cparasitic c=30f
Xwire_join JOIN VSS cparasitic c=10f
Xwire_join_b JOIN_B VSS cparasitic c=10f
.ends
