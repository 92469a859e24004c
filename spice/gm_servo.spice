* gm_servo: holds gm of the input pair times an rppd resistance constant
.subckt gm_servo VG VBT VBN VBP NA Q VCX VDD VSS PD PD_B

* STEP AT THE MASTER GATES
* XNX sinks the step current through the resistors, and XPX puts it back into VG, so VG
* carries none. Both currents of the ratio come from NMOS sinks at equal Vds, which the supply
* does not move.
XPX VG VBP XPS VDD sg13_lv_pmos w=10u l=2u ng=1 m=1     ; 10 uA, one reference unit
XRX0 VG GB VSS rppd w=0.5u l=28u m=1 b=0                ; four unit segments in parallel
XRX1 VG GB VSS rppd w=0.5u l=28u m=1 b=0                ; give a step of about 36 mV
XRX2 VG GB VSS rppd w=0.5u l=28u m=1 b=0
XRX3 VG GB VSS rppd w=0.5u l=28u m=1 b=0
XNXC GB VG GC VSS sg13_lv_nmos w=6.4u l=0.5u ng=1 m=1   ; cascode, at the density of XNCC
XNX GC VBN XNS VSS sg13_lv_nmos w=6.4u l=1.25u ng=1 m=1  ; 10 uA, one reference unit

* MASTER PAIR
XMA NA VG SM VSS sg13_lv_nmos w=30u l=0.5u ng=4 m=1     ; 4 of the 32 fingers of M1
XMB NB GB SM VSS sg13_lv_nmos w=30u l=0.5u ng=4 m=1
XMT SM VBT VSS VSS sg13_lv_nmos w=51.2u l=1.25u ng=8 m=1 ; 8 of the 32 fingers of a tail
XPB NB NB VT VDD sg13_lv_pmos w=40u l=2u ng=4 m=1       ; long for matching
XPA NA NB VT VDD sg13_lv_pmos w=40u l=2u ng=4 m=1

* COMPARISON
* NA falls by the master's current difference times one segment, Q by I_c times one segment.
XRP VT NA VSS rppd w=0.5u l=28u m=1 b=0
XRQ VT Q VSS rppd w=0.5u l=28u m=1 b=0
XNCC Q VG QC VSS sg13_lv_nmos w=12.8u l=0.5u ng=2 m=1  ; cascode, holds the sink off the supply
XNC QC VBN XCS VSS sg13_lv_nmos w=12.8u l=1.25u ng=2 m=1 ; I_c, two reference units

* TAIL BIAS
XMX VBT VCX XS VDD sg13_lv_pmos w=192u l=4u ng=16 m=1  ; wide, so VCX stays above the OTA's floor at ss, 125 C and 1.08 V
XMD VBT VBT VSS VSS sg13_lv_nmos w=51.2u l=1.25u ng=8 m=1 ; 8 tail fingers, keeps the VBT pole above the crossover
XCX VDD VCX cap_cmim w=73u l=73u m=1                    ; about 8 pF, sets the crossover; to VDD, as MX's source

* POWER-DOWN
* The master and comparison branches share one switched top VT, so its drop cancels in the
* comparison of NA with Q. The sinks of the ratio (XNX, XNC) open at their sources through
* switches scaled with them, so the ratio holds, and XPX opens at its source: nothing then
* drains a held VG; XUX lifts XNX's source while asleep, so XNX is off with a negative Vgs.
XPT VT PD VDD VDD sg13_lv_pmos w=40u l=0.25u ng=2 m=1    ; about 90 uA, a few mV
XPS XS PD VDD VDD sg13_lv_pmos w=40u l=0.25u ng=2 m=1    ; MX's source, about 45 uA
XPP XPS PD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 m=1    ; XPX's source
XSX XNS PD_B VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1  ; about 1.5 mV at 10 uA
XSC XCS PD_B VSS VSS sg13_lv_nmos w=16u l=0.13u ng=2 m=1 ; twice XSX, as XNC is twice XNX
XUX XNS PD_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; lifts XNX's source, which drains VG at 125 C otherwise
XNB VBT PD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1    ; tails off
.ends
