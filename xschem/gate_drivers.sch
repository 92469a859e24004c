v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -420 -80 0 0 0.5 0.5 {}
T {GROUP GATE DRIVERS} 0 -150 0 0 0.5 0.5 {}
T {gate on VSS:
group 0 always on} 40 80 0 0 0.25 0.25 {}
T {same driver as
the other groups} 40 480 0 0 0.25 0.25 {}
T {passes VCTRL to
the group gates} 400 80 0 0 0.25 0.25 {}
T {pulls a disabled
group's gates to VSS} 400 480 0 0 0.25 0.25 {}
T {passes VCTRL to
the group gates} 760 80 0 0 0.25 0.25 {}
T {pulls a disabled
group's gates to VSS} 760 480 0 0 0.25 0.25 {}
T {passes VCTRL to
the group gates} 1120 80 0 0 0.25 0.25 {}
T {pulls a disabled
group's gates to VSS} 1120 480 0 0 0.25 0.25 {}
T {passes VCTRL to
the group gates} 1480 80 0 0 0.25 0.25 {}
T {pulls a disabled
group's gates to VSS} 1480 480 0 0 0.25 0.25 {}
T {PMOS body and source on VCTRL} 0 -100 0 0 0.3 0.3 {}
N 20 0 60 0 {lab=VSS}
N 100 0 160 0 {lab=VCTRL}
N 100 -60 100 -30 {lab=VCTRL}
N 100 30 100 60 {lab=GT0}
N 20 400 60 400 {lab=VSS}
N 100 400 160 400 {lab=VSS}
N 100 340 100 370 {lab=GT0}
N 100 430 100 460 {lab=NS0}
N 380 0 420 0 {lab=ENB1}
N 460 0 520 0 {lab=VCTRL}
N 460 -60 460 -30 {lab=VCTRL}
N 460 30 460 60 {lab=GT1}
N 380 400 420 400 {lab=ENB1}
N 460 400 520 400 {lab=VSS}
N 460 340 460 370 {lab=GT1}
N 460 430 460 460 {lab=NS1}
N 740 0 780 0 {lab=ENB2}
N 820 0 880 0 {lab=VCTRL}
N 820 -60 820 -30 {lab=VCTRL}
N 820 30 820 60 {lab=GT2}
N 740 400 780 400 {lab=ENB2}
N 820 400 880 400 {lab=VSS}
N 820 340 820 370 {lab=GT2}
N 820 430 820 460 {lab=NS2}
N 1100 0 1140 0 {lab=ENB3}
N 1180 0 1240 0 {lab=VCTRL}
N 1180 -60 1180 -30 {lab=VCTRL}
N 1180 30 1180 60 {lab=GT3}
N 1100 400 1140 400 {lab=ENB3}
N 1180 400 1240 400 {lab=VSS}
N 1180 340 1180 370 {lab=GT3}
N 1180 430 1180 460 {lab=NS3}
N 1460 0 1500 0 {lab=ENB4}
N 1540 0 1600 0 {lab=VCTRL}
N 1540 -60 1540 -30 {lab=VCTRL}
N 1540 30 1540 60 {lab=GT4}
N 1460 400 1500 400 {lab=ENB4}
N 1540 400 1600 400 {lab=VSS}
N 1540 340 1540 370 {lab=GT4}
N 1540 430 1540 460 {lab=NS4}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ENB1}
C {ipin.sym} -300 40 0 0 {name=p2 lab=ENB2}
C {ipin.sym} -300 80 0 0 {name=p3 lab=ENB3}
C {ipin.sym} -300 120 0 0 {name=p4 lab=ENB4}
C {opin.sym} -300 160 0 1 {name=p5 lab=GT0}
C {opin.sym} -300 200 0 1 {name=p6 lab=GT1}
C {opin.sym} -300 240 0 1 {name=p7 lab=GT2}
C {opin.sym} -300 280 0 1 {name=p8 lab=GT3}
C {opin.sym} -300 320 0 1 {name=p9 lab=GT4}
C {iopin.sym} -300 360 0 1 {name=p10 lab=VCTRL}
C {iopin.sym} -300 400 0 1 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 0 0 0 {name=P0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 0 0 1 {name=l13 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 100 -60 0 1 {name=l14 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 100 60 0 1 {name=l15 sig_type=std_logic lab=GT0}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 400 0 0 {name=N0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 400 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 400 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 340 0 1 {name=l18 sig_type=std_logic lab=GT0}
C {lab_pin.sym} 100 460 0 1 {name=l19 sig_type=std_logic lab=NS0}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=P1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=l20 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 520 0 0 1 {name=l21 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 460 -60 0 1 {name=l22 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 460 60 0 1 {name=l23 sig_type=std_logic lab=GT1}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 400 0 0 {name=N1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 400 0 0 {name=l24 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 520 400 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 340 0 1 {name=l26 sig_type=std_logic lab=GT1}
C {lab_pin.sym} 460 460 0 1 {name=l27 sig_type=std_logic lab=NS1}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=P2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 0 0 0 {name=l28 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 880 0 0 1 {name=l29 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 820 -60 0 1 {name=l30 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 820 60 0 1 {name=l31 sig_type=std_logic lab=GT2}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=N2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 400 0 0 {name=l32 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 880 400 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 340 0 1 {name=l34 sig_type=std_logic lab=GT2}
C {lab_pin.sym} 820 460 0 1 {name=l35 sig_type=std_logic lab=NS2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=P3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 0 0 0 {name=l36 sig_type=std_logic lab=ENB3}
C {lab_pin.sym} 1240 0 0 1 {name=l37 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1180 -60 0 1 {name=l38 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1180 60 0 1 {name=l39 sig_type=std_logic lab=GT3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 400 0 0 {name=N3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 400 0 0 {name=l40 sig_type=std_logic lab=ENB3}
C {lab_pin.sym} 1240 400 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 340 0 1 {name=l42 sig_type=std_logic lab=GT3}
C {lab_pin.sym} 1180 460 0 1 {name=l43 sig_type=std_logic lab=NS3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 0 0 0 {name=P4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 0 0 0 {name=l44 sig_type=std_logic lab=ENB4}
C {lab_pin.sym} 1600 0 0 1 {name=l45 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1540 -60 0 1 {name=l46 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1540 60 0 1 {name=l47 sig_type=std_logic lab=GT4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 400 0 0 {name=N4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 400 0 0 {name=l48 sig_type=std_logic lab=ENB4}
C {lab_pin.sym} 1600 400 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 340 0 1 {name=l50 sig_type=std_logic lab=GT4}
C {lab_pin.sym} 1540 460 0 1 {name=l51 sig_type=std_logic lab=NS4}
T {STACKED SINKS} 0 650 0 0 0.5 0.5 {}
T {stacked under N0: halves
the leakage that drains the
held VCTRL in power-down} 40 880 0 0 0.25 0.25 {}
N 20 800 60 800 {lab=VSS}
N 100 800 160 800 {lab=VSS}
N 100 740 100 770 {lab=NS0}
N 100 830 100 860 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 800 0 0 {name=N0S
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 800 0 0 {name=l1001 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 800 0 1 {name=l1002 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 740 0 1 {name=l1003 sig_type=std_logic lab=NS0}
C {lab_pin.sym} 100 860 0 1 {name=l1004 sig_type=std_logic lab=VSS}
N 380 800 420 800 {lab=ENB1}
N 460 800 520 800 {lab=VSS}
N 460 740 460 770 {lab=NS1}
N 460 830 460 860 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 800 0 0 {name=N1S
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 800 0 0 {name=l1005 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 520 800 0 1 {name=l1006 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 740 0 1 {name=l1007 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 460 860 0 1 {name=l1008 sig_type=std_logic lab=VSS}
N 740 800 780 800 {lab=ENB2}
N 820 800 880 800 {lab=VSS}
N 820 740 820 770 {lab=NS2}
N 820 830 820 860 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=N2S
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 800 0 0 {name=l1009 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 880 800 0 1 {name=l1010 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 740 0 1 {name=l1011 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 820 860 0 1 {name=l1012 sig_type=std_logic lab=VSS}
N 1100 800 1140 800 {lab=ENB3}
N 1180 800 1240 800 {lab=VSS}
N 1180 740 1180 770 {lab=NS3}
N 1180 830 1180 860 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 800 0 0 {name=N3S
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 800 0 0 {name=l1013 sig_type=std_logic lab=ENB3}
C {lab_pin.sym} 1240 800 0 1 {name=l1014 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 740 0 1 {name=l1015 sig_type=std_logic lab=NS3}
C {lab_pin.sym} 1180 860 0 1 {name=l1016 sig_type=std_logic lab=VSS}
N 1460 800 1500 800 {lab=ENB4}
N 1540 800 1600 800 {lab=VSS}
N 1540 740 1540 770 {lab=NS4}
N 1540 830 1540 860 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 800 0 0 {name=N4S
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 800 0 0 {name=l1017 sig_type=std_logic lab=ENB4}
C {lab_pin.sym} 1600 800 0 1 {name=l1018 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 740 0 1 {name=l1019 sig_type=std_logic lab=NS4}
C {lab_pin.sym} 1540 860 0 1 {name=l1020 sig_type=std_logic lab=VSS}
