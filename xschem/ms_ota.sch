v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -420 -80 0 0 0.5 0.5 {}
T {TAIL} 0 650 0 0 0.5 0.5 {}
T {INPUT PAIR} 0 250 0 0 0.5 0.5 {}
T {LOADS AND MIRRORS} 0 -150 0 0 0.5 0.5 {}
T {OUTPUT SINK} 800 250 0 0 0.5 0.5 {}
T {COMPENSATION} 0 1050 0 0 0.5 0.5 {}
T {INP is the non-inverting input:
OUT rises with INP} -420 460 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 40 0 0 {name=p2 lab=INN}
C {opin.sym} -300 80 0 1 {name=p3 lab=OUT}
C {iopin.sym} -300 120 0 1 {name=p4 lab=COMP}
C {ipin.sym} -300 160 0 0 {name=p5 lab=VBN}
C {iopin.sym} -300 200 0 1 {name=p6 lab=VDD}
C {iopin.sym} -300 240 0 1 {name=p7 lab=VSS}
C {iopin.sym} -300 280 0 1 {name=p100 lab=GB}
C {ipin.sym} -300 320 0 0 {name=p101 lab=PD}
C {ipin.sym} -300 360 0 0 {name=p102 lab=PD_B}
C {ipin.sym} -300 400 0 0 {name=p103 lab=JOIN_B}
T {tail, one reference unit (10 uA):
enough to take up what the gm
servo leaves on VG} 220 880 0 0 0.25 0.25 {}
N 200 800 240 800 {lab=VBN}
N 280 800 340 800 {lab=VSS}
N 280 740 280 770 {lab=TAIL}
N 280 830 280 860 {lab=TS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=MT
l=1.25u
w=6.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 200 800 0 0 {name=l1 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 340 800 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 740 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 860 0 1 {name=l4 sig_type=std_logic lab=TS}
T {input on INP; long and narrow,
so a low gm keeps the crossover
below the mirror poles} 40 480 0 0 0.25 0.25 {}
N 20 400 60 400 {lab=INP}
N 100 400 160 400 {lab=VSS}
N 100 340 100 370 {lab=PA}
N 100 430 100 460 {lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 400 0 0 {name=MP
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 400 0 0 {name=l5 sig_type=std_logic lab=INP}
C {lab_pin.sym} 160 400 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 340 0 1 {name=l7 sig_type=std_logic lab=PA}
C {lab_pin.sym} 100 460 0 1 {name=l8 sig_type=std_logic lab=TAIL}
T {input on INN, matched to MP} 400 480 0 0 0.25 0.25 {}
N 380 400 420 400 {lab=INN}
N 460 400 520 400 {lab=VSS}
N 460 340 460 370 {lab=PB}
N 460 430 460 460 {lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 400 0 0 {name=MN
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 400 0 0 {name=l9 sig_type=std_logic lab=INN}
C {lab_pin.sym} 520 400 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 340 0 1 {name=l11 sig_type=std_logic lab=PB}
C {lab_pin.sym} 460 460 0 1 {name=l12 sig_type=std_logic lab=TAIL}
T {diode load; wide for a low VSG,
so MP keeps its Vds at -40 C} 40 80 0 0 0.25 0.25 {}
N 20 0 60 0 {lab=PA}
N 100 0 160 0 {lab=VDD}
N 100 -60 100 -30 {lab=VDD}
N 100 30 100 60 {lab=PA}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 0 0 0 {name=PA
l=4u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 0 0 0 {name=l13 sig_type=std_logic lab=PA}
C {lab_pin.sym} 160 0 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -60 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 60 0 1 {name=l16 sig_type=std_logic lab=PA}
T {diode load, matched to PA} 400 80 0 0 0.25 0.25 {}
N 380 0 420 0 {lab=PB}
N 460 0 520 0 {lab=VDD}
N 460 -60 460 -30 {lab=VDD}
N 460 30 460 60 {lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=PB
l=4u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=l17 sig_type=std_logic lab=PB}
C {lab_pin.sym} 520 0 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -60 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 60 0 1 {name=l20 sig_type=std_logic lab=PB}
T {sources into OUT, copy of PA} 760 80 0 0 0.25 0.25 {}
N 740 0 780 0 {lab=PA}
N 820 0 880 0 {lab=VDD}
N 820 -60 820 -30 {lab=VDD}
N 820 30 820 60 {lab=OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=PAO
l=4u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 0 0 0 {name=l21 sig_type=std_logic lab=PA}
C {lab_pin.sym} 880 0 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -60 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 60 0 1 {name=l24 sig_type=std_logic lab=OUT}
T {copy of PB into the sink diode} 1120 80 0 0 0.25 0.25 {}
N 1100 0 1140 0 {lab=PB}
N 1180 0 1240 0 {lab=VDD}
N 1180 -60 1180 -30 {lab=VDD}
N 1180 30 1180 60 {lab=ND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=PBO
l=4u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 0 0 0 {name=l25 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1240 0 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -60 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 60 0 1 {name=l28 sig_type=std_logic lab=ND}
T {sink diode} 760 480 0 0 0.25 0.25 {}
N 740 400 780 400 {lab=ND}
N 820 400 880 400 {lab=VSS}
N 820 340 820 370 {lab=ND}
N 820 430 820 460 {lab=NDS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=ND
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 400 0 0 {name=l29 sig_type=std_logic lab=ND}
C {lab_pin.sym} 880 400 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 340 0 1 {name=l31 sig_type=std_logic lab=ND}
C {lab_pin.sym} 820 460 0 1 {name=l32 sig_type=std_logic lab=NDS}
T {sinks from OUT, copy of ND;
OUT swings down to 0.45 V
with no input device under it} 1120 480 0 0 0.25 0.25 {}
N 1100 400 1140 400 {lab=ND}
N 1180 400 1240 400 {lab=VSS}
N 1180 340 1180 370 {lab=OUT}
N 1180 430 1180 460 {lab=NDS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 400 0 0 {name=NDO
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 400 0 0 {name=l33 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1240 400 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 340 0 1 {name=l35 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 460 0 1 {name=l36 sig_type=std_logic lab=NDS}
T {about 5.4 pF across MS (OUT to COMP = MD),
the Miller capacitor of the loop
that holds MD at VOCM} 40 1280 0 0 0.25 0.25 {}
N 100 1140 100 1170 {lab=OUT}
N 100 1230 100 1260 {lab=COMP}
C {sg13g2_pr/cap_cmim.sym} 100 1200 0 0 {name=C
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X
}
C {lab_pin.sym} 100 1140 0 1 {name=l37 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 100 1260 0 1 {name=l38 sig_type=std_logic lab=COMP}
T {POWER-DOWN} 0 1450 0 0 0.5 0.5 {}
T {holds the OTA while the bias is
off: the tail and NDO's source
open, PA goes up and ND down} 40 1680 0 0 0.25 0.25 {}
N 20 1600 60 1600 {lab=PD_B}
N 100 1600 160 1600 {lab=VSS}
N 100 1540 100 1570 {lab=TS}
N 100 1630 100 1660 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1600 0 0 {name=MTS
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1600 0 0 {name=l1001 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 160 1600 0 1 {name=l1002 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 1540 0 1 {name=l1003 sig_type=std_logic lab=TS}
C {lab_pin.sym} 100 1660 0 1 {name=l1004 sig_type=std_logic lab=VSS}
N 380 1600 420 1600 {lab=PD_B}
N 460 1600 520 1600 {lab=VSS}
N 460 1540 460 1570 {lab=NDS}
N 460 1630 460 1660 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1600 0 0 {name=MNS
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 1600 0 0 {name=l1005 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 520 1600 0 1 {name=l1006 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 1540 0 1 {name=l1007 sig_type=std_logic lab=NDS}
C {lab_pin.sym} 460 1660 0 1 {name=l1008 sig_type=std_logic lab=VSS}
N 740 1600 780 1600 {lab=PD_B}
N 820 1600 880 1600 {lab=VDD}
N 820 1540 820 1570 {lab=VDD}
N 820 1630 820 1660 {lab=PA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MHA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 1600 0 0 {name=l1009 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 880 1600 0 1 {name=l1010 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1540 0 1 {name=l1011 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1660 0 1 {name=l1012 sig_type=std_logic lab=PA}
N 1100 1600 1140 1600 {lab=PD}
N 1180 1600 1240 1600 {lab=VSS}
N 1180 1540 1180 1570 {lab=ND}
N 1180 1630 1180 1660 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1600 0 0 {name=MHD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 1600 0 0 {name=l1013 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1240 1600 0 1 {name=l1014 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1540 0 1 {name=l1015 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1180 1660 0 1 {name=l1016 sig_type=std_logic lab=VSS}
T {lifts NDO's source while held:
with its gate at VSS it leaks 27 nA
from VG at fast_hot otherwise} 1480 1680 0 0 0.25 0.25 {}
N 1460 1600 1500 1600 {lab=PD_B}
N 1540 1600 1600 1600 {lab=VDD}
N 1540 1540 1540 1570 {lab=VDD}
N 1540 1630 1540 1660 {lab=NDS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1600 0 0 {name=MNU
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 1600 0 0 {name=l1017 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 1600 1600 0 1 {name=l1018 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 1540 0 1 {name=l1019 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 1660 0 1 {name=l1020 sig_type=std_logic lab=NDS}
T {START-UP AID} 0 1950 0 0 0.5 0.5 {}
T {senses VG: off only while VG
is below about 0.35 V} 40 2180 0 0 0.25 0.25 {}
N 20 2100 60 2100 {lab=OUT}
N 100 2100 160 2100 {lab=VSS}
N 100 2040 100 2070 {lab=KS}
N 100 2130 100 2160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 2100 0 0 {name=MKD
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2100 0 0 {name=l1037 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 160 2100 0 1 {name=l1038 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 2040 0 1 {name=l1039 sig_type=std_logic lab=KS}
C {lab_pin.sym} 100 2160 0 1 {name=l1040 sig_type=std_logic lab=VSS}
T {weak pull-up, a fraction of a uA,
off in power-down} 400 2180 0 0 0.25 0.25 {}
N 380 2100 420 2100 {lab=PD}
N 460 2100 520 2100 {lab=VDD}
N 460 2040 460 2070 {lab=VDD}
N 460 2130 460 2160 {lab=KS}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2100 0 0 {name=MKP
l=10u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 2100 0 0 {name=l1041 sig_type=std_logic lab=PD}
C {lab_pin.sym} 520 2100 0 1 {name=l1042 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 2040 0 1 {name=l1043 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 2160 0 1 {name=l1044 sig_type=std_logic lab=KS}
N 740 2100 780 2100 {lab=PD}
N 820 2100 880 2100 {lab=VSS}
N 820 2040 820 2070 {lab=KS}
N 820 2130 820 2160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=MKR
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 2100 0 0 {name=l1045 sig_type=std_logic lab=PD}
C {lab_pin.sym} 880 2100 0 1 {name=l1046 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2040 0 1 {name=l1047 sig_type=std_logic lab=KS}
C {lab_pin.sym} 820 2160 0 1 {name=l1048 sig_type=std_logic lab=VSS}
N 1100 2100 1140 2100 {lab=KS}
N 1180 2100 1240 2100 {lab=VDD}
N 1180 2040 1180 2070 {lab=VDD}
N 1180 2130 1180 2160 {lab=KN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 2100 0 0 {name=MKIP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 2100 0 0 {name=l1049 sig_type=std_logic lab=KS}
C {lab_pin.sym} 1240 2100 0 1 {name=l1050 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 2040 0 1 {name=l1051 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 2160 0 1 {name=l1052 sig_type=std_logic lab=KN}
N 1100 2300 1140 2300 {lab=KS}
N 1180 2300 1240 2300 {lab=VSS}
N 1180 2240 1180 2270 {lab=KN}
N 1180 2330 1180 2360 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2300 0 0 {name=MKIN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 2300 0 0 {name=l1053 sig_type=std_logic lab=KS}
C {lab_pin.sym} 1240 2300 0 1 {name=l1054 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 2240 0 1 {name=l1055 sig_type=std_logic lab=KN}
C {lab_pin.sym} 1180 2360 0 1 {name=l1056 sig_type=std_logic lab=VSS}
T {kicks MD up, so the loop
raises VG from VSS} 1480 2180 0 0 0.25 0.25 {}
N 1460 2100 1500 2100 {lab=KN}
N 1540 2100 1600 2100 {lab=VDD}
N 1540 2040 1540 2070 {lab=VDD}
N 1540 2130 1540 2160 {lab=COMP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 2100 0 0 {name=MKK
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 2100 0 0 {name=l1057 sig_type=std_logic lab=KN}
C {lab_pin.sym} 1600 2100 0 1 {name=l1058 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 2040 0 1 {name=l1059 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1540 2160 0 1 {name=l1060 sig_type=std_logic lab=COMP}
T {GATE BIAS SWITCH} 0 2550 0 0 0.5 0.5 {}
T {joins GB, the far end of the pair's
1 Mohm gate bias, to VG while JOIN
is high. PMOS with its well on GB:
it conducts at -40 C, and when off
it leaks nothing from the held gates
into VG, which collapses while
asleep. 8 um: narrower, it left the
operating point unsolved at ff,
-40 C with KLU (gate-switch-well.md)} 40 2780 0 0 0.25 0.25 {}
N 20 2700 60 2700 {lab=JOIN_B}
N 100 2700 160 2700 {lab=GB}
N 100 2640 100 2670 {lab=OUT}
N 100 2730 100 2760 {lab=GB}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 2700 0 0 {name=MGS
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2700 0 0 {name=l1061 sig_type=std_logic lab=JOIN_B}
C {lab_pin.sym} 160 2700 0 1 {name=l1062 sig_type=std_logic lab=GB}
C {lab_pin.sym} 100 2640 0 1 {name=l1063 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 100 2760 0 1 {name=l1064 sig_type=std_logic lab=GB}
