* gm_servo: holds gm of the input pair times an rppd resistance constant
.subckt gm_servo VG VBT VBN VBP NA Q VCX VDD VSS

* STEP AT THE MASTER GATES
* XNX sinks the step current through the resistors, and XPX puts it back into VG, so VG
* carries none. Both currents of the ratio come from NMOS sinks at equal Vds, which the supply
* does not move.
XPX VG VBP VDD VDD sg13_lv_pmos w=10u l=2u ng=1 m=1     ; 10 uA, one reference unit
XRX0 VG GB VSS rppd w=0.5u l=28u m=1 b=0                ; four unit segments in parallel
XRX1 VG GB VSS rppd w=0.5u l=28u m=1 b=0                ; give a step of about 36 mV
XRX2 VG GB VSS rppd w=0.5u l=28u m=1 b=0
XRX3 VG GB VSS rppd w=0.5u l=28u m=1 b=0
XNXC GB VG GC VSS sg13_lv_nmos w=6.4u l=0.5u ng=1 m=1   ; cascode, at the density of XNCC
XNX GC VBN VSS VSS sg13_lv_nmos w=6.4u l=1.25u ng=1 m=1  ; 10 uA, one reference unit

* MASTER PAIR
XMA NA VG SM VSS sg13_lv_nmos w=30u l=0.5u ng=4 m=1     ; 4 of the 32 fingers of M1
XMB NB GB SM VSS sg13_lv_nmos w=30u l=0.5u ng=4 m=1
XMT SM VBT VSS VSS sg13_lv_nmos w=51.2u l=1.25u ng=8 m=1 ; 8 of the 32 fingers of a tail
XPB NB NB VDD VDD sg13_lv_pmos w=40u l=2u ng=4 m=1      ; long for matching
XPA NA NB VDD VDD sg13_lv_pmos w=40u l=2u ng=4 m=1

* COMPARISON
* NA falls by the master's current difference times one segment, Q by I_c times one segment.
XRP VDD NA VSS rppd w=0.5u l=28u m=1 b=0
XRQ VDD Q VSS rppd w=0.5u l=28u m=1 b=0
XNCC Q VG QC VSS sg13_lv_nmos w=12.8u l=0.5u ng=2 m=1  ; cascode, holds the sink off the supply
XNC QC VBN VSS VSS sg13_lv_nmos w=12.8u l=1.25u ng=2 m=1 ; I_c, two reference units

* TAIL BIAS
XMX VBT VCX VDD VDD sg13_lv_pmos w=96u l=4u ng=8 m=1    ; density of the OTA mirror diode, for a small systematic offset
XMD VBT VBT VSS VSS sg13_lv_nmos w=51.2u l=1.25u ng=8 m=1 ; 8 tail fingers, keeps the VBT pole above the crossover
XCX VDD VCX cap_cmim w=73u l=73u m=1                    ; about 8 pF, sets the crossover; to VDD, as MX's source
.ends
