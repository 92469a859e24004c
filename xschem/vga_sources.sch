v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 fingers of M1 on VG
holds MLC at the tails' Vds} 1480 480 0 0 0.25 0.25 {}
T {diode, 2 load fingers
each fixed load carries
13 times its current} 1120 480 0 0 0.25 0.25 {}
T {load bias, 2 tail fingers
a sixteenth of the tail current} 760 480 0 0 0.25 0.25 {}
T {PORTS} -420 -80 0 0 0.5 0.5 {}
T {TAILS} 0 250 0 0 0.5 0.5 {}
T {LOADS} 0 -150 0 0 0.5 0.5 {}
T {tail, 32 fingers on VBT
from gm_servo, about 180 uA at tt
wide for Vdsat at the hot corners} 40 480 0 0 0.25 0.25 {}
T {matched to M3} 400 480 0 0 0.25 0.25 {}
T {fixed load, 26 fingers on VBPT
about 80 % of the tail current
splits into 4 for MPF
L=4u keeps its ro above 20 R_L} 40 80 0 0 0.25 0.25 {}
T {matched to M5} 400 80 0 0 0.25 0.25 {}
T {trim load, 8 short units
CMFB share about 20 %
short L keeps the VCMFB pole
far above crossover} 760 80 0 0 0.25 0.25 {}
T {matched to M5T} 1120 80 0 0 0.25 0.25 {}
N 20 400 60 400 {lab=VBT}
N 100 400 160 400 {lab=VSS}
N 100 340 100 370 {lab=S1}
N 100 430 100 460 {lab=VSS}
N 380 400 420 400 {lab=VBT}
N 460 400 520 400 {lab=VSS}
N 460 340 460 370 {lab=S2}
N 460 430 460 460 {lab=VSS}
N 20 0 60 0 {lab=VBPT}
N 100 0 160 0 {lab=VDD}
N 100 -60 100 -30 {lab=VDD}
N 100 30 100 60 {lab=OUTP}
N 380 0 420 0 {lab=VBPT}
N 460 0 520 0 {lab=VDD}
N 460 -60 460 -30 {lab=VDD}
N 460 30 460 60 {lab=OUTN}
N 740 0 780 0 {lab=VCMFB}
N 820 0 880 0 {lab=VDD}
N 820 -60 820 -30 {lab=VDD}
N 820 30 820 60 {lab=OUTP}
N 1100 0 1140 0 {lab=VCMFB}
N 1180 0 1240 0 {lab=VDD}
N 1180 -60 1180 -30 {lab=VDD}
N 1180 30 1180 60 {lab=OUTN}
N 740 400 780 400 {lab=VBT}
N 820 400 880 400 {lab=VSS}
N 820 340 820 370 {lab=LC}
N 820 430 820 460 {lab=VSS}
N 1100 400 1140 400 {lab=VBPT}
N 1180 400 1240 400 {lab=VDD}
N 1180 340 1180 370 {lab=VDD}
N 1180 430 1180 460 {lab=VBPT}
N 1460 400 1500 400 {lab=VG}
N 1540 400 1600 400 {lab=VSS}
N 1540 340 1540 370 {lab=VBPT}
N 1540 430 1540 460 {lab=LS}
C {opin.sym} -300 0 0 1 {name=p1 lab=OUTP}
C {opin.sym} -300 40 0 1 {name=p2 lab=OUTN}
C {opin.sym} -300 80 0 1 {name=p3 lab=S1}
C {opin.sym} -300 120 0 1 {name=p4 lab=S2}
C {opin.sym} -300 160 0 1 {name=p5 lab=MD}
C {ipin.sym} -300 200 0 0 {name=p6 lab=VCMFB}
C {ipin.sym} -300 240 0 0 {name=p7 lab=VBT}
C {ipin.sym} -300 280 0 0 {name=p8 lab=VG}
C {iopin.sym} -300 320 0 1 {name=p9 lab=VDD}
C {iopin.sym} -300 360 0 1 {name=p10 lab=VSS}
C {ipin.sym} -300 400 0 0 {name=p100 lab=PD}
C {ipin.sym} -300 440 0 0 {name=p101 lab=PD_B}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 400 0 0 {name=M3
l=1.25u
w=204.8u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 400 0 0 {name=l10 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 160 400 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 340 0 1 {name=l12 sig_type=std_logic lab=S1}
C {lab_pin.sym} 100 460 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 400 0 0 {name=M4
l=1.25u
w=204.8u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 400 0 0 {name=l14 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 520 400 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 340 0 1 {name=l16 sig_type=std_logic lab=S2}
C {lab_pin.sym} 460 460 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 0 0 0 {name=M5
l=4u
w=520u
ng=26
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 0 0 0 {name=l18 sig_type=std_logic lab=VBPT}
C {lab_pin.sym} 160 0 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -60 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 60 0 1 {name=l21 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=M6
l=4u
w=520u
ng=26
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=l22 sig_type=std_logic lab=VBPT}
C {lab_pin.sym} 520 0 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -60 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 60 0 1 {name=l25 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M5T
l=0.75u
w=24u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 0 0 0 {name=l26 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 880 0 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -60 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 60 0 1 {name=l29 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=M6T
l=0.75u
w=24u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 0 0 0 {name=l30 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 1240 0 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -60 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 60 0 1 {name=l33 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MLC
l=1.25u
w=12.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 400 0 0 {name=l34 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 880 400 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 340 0 1 {name=l36 sig_type=std_logic lab=LC}
C {lab_pin.sym} 820 460 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 400 0 0 {name=MPD
l=4u
w=40u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 400 0 0 {name=l38 sig_type=std_logic lab=VBPT}
C {lab_pin.sym} 1240 400 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 340 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 460 0 1 {name=l41 sig_type=std_logic lab=VBPT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 400 0 0 {name=MLS
l=0.5u
w=15u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 400 0 0 {name=l42 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1600 400 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 340 0 1 {name=l44 sig_type=std_logic lab=VBPT}
C {lab_pin.sym} 1540 460 0 1 {name=l45 sig_type=std_logic lab=LS}
T {MS feed, an eighth of M5:
with MPFT it carries an eighth
of a tail, which MSN sinks,
so RX carries ITX alone;
into MS's drain MD} 1480 80 0 0 0.25 0.25 {}
N 1460 0 1500 0 {lab=VBPT}
N 1540 0 1600 0 {lab=VDD}
N 1540 -60 1540 -30 {lab=VDD}
N 1540 30 1540 60 {lab=MD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 0 0 0 {name=MPF
l=4u
w=61u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 0 0 0 {name=l46 sig_type=std_logic lab=VBPT}
C {lab_pin.sym} 1600 0 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 -60 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 60 0 1 {name=l49 sig_type=std_logic lab=MD}
T {MS feed, trim part:
one of the 8 units of M5T} 1840 80 0 0 0.25 0.25 {}
N 1820 0 1860 0 {lab=VCMFB}
N 1900 0 1960 0 {lab=VDD}
N 1900 -60 1900 -30 {lab=VDD}
N 1900 30 1900 60 {lab=MD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=MPFT
l=0.75u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 0 0 0 {name=l50 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 1960 0 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 -60 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 60 0 1 {name=l53 sig_type=std_logic lab=MD}
T {POWER-DOWN} 0 1250 0 0 0.5 0.5 {}
T {loads off: VBPT to VDD} 40 1480 0 0 0.25 0.25 {}
N 20 1400 60 1400 {lab=PD_B}
N 100 1400 160 1400 {lab=VDD}
N 100 1340 100 1370 {lab=VDD}
N 100 1430 100 1460 {lab=VBPT}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1400 0 0 {name=MVPT
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1400 0 0 {name=l1001 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 160 1400 0 1 {name=l1002 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 1340 0 1 {name=l1003 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 1460 0 1 {name=l1004 sig_type=std_logic lab=VBPT}
T {outputs to VSS in power-down,
which also empties S1 and S2
through the pair} 400 1480 0 0 0.25 0.25 {}
N 380 1400 420 1400 {lab=PD}
N 460 1400 520 1400 {lab=VSS}
N 460 1340 460 1370 {lab=OUTP}
N 460 1430 460 1460 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1400 0 0 {name=MOP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 1400 0 0 {name=l1005 sig_type=std_logic lab=PD}
C {lab_pin.sym} 520 1400 0 1 {name=l1006 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 1340 0 1 {name=l1007 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 460 1460 0 1 {name=l1008 sig_type=std_logic lab=VSS}
N 740 1400 780 1400 {lab=PD}
N 820 1400 880 1400 {lab=VSS}
N 820 1340 820 1370 {lab=OUTN}
N 820 1430 820 1460 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MON
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 1400 0 0 {name=l1009 sig_type=std_logic lab=PD}
C {lab_pin.sym} 880 1400 0 1 {name=l1010 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1340 0 1 {name=l1011 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 820 1460 0 1 {name=l1012 sig_type=std_logic lab=VSS}
T {opens the reference branch under
the cascode MLS, where its drop
does not move the loads' current;
MLC would leak at Vgs = 0} 1120 1480 0 0 0.25 0.25 {}
N 1100 1400 1140 1400 {lab=PD_B}
N 1180 1400 1240 1400 {lab=VSS}
N 1180 1340 1180 1370 {lab=LS}
N 1180 1430 1180 1460 {lab=LC}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1400 0 0 {name=MLW
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 1400 0 0 {name=l1013 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 1240 1400 0 1 {name=l1014 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1340 0 1 {name=l1015 sig_type=std_logic lab=LS}
C {lab_pin.sym} 1180 1460 0 1 {name=l1016 sig_type=std_logic lab=LC}
