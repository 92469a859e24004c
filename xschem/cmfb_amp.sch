v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascode, 4 fingers of M1 on VG\nholds MT at the tails' Vds} 580 880 0 0 0.25 0.25 {}
T {PORTS} -420 -80 0 0 0.5 0.5 {}
T {TAIL} 0 650 0 0 0.5 0.5 {}
T {INPUT PAIR} 0 250 0 0 0.5 0.5 {}
T {DIODE LOADS} 0 -150 0 0 0.5 0.5 {}
T {tail, 4 tail fingers on VBT
an eighth of the tail current, so the
trim share follows the tails} 220 880 0 0 0.25 0.25 {}
T {input on VCMS, weak inversion
for CMFB loop gain; inputs at
0.65 V leave the tail 0.3 V} 40 480 0 0 0.25 0.25 {}
T {input on VOCM, matched to MS} 400 480 0 0 0.25 0.25 {}
T {diode on the VCMS side
keeps the pair balanced} 40 80 0 0 0.25 0.25 {}
T {diode on the VOCM side, drain VCMFB
mirrors 1:3 into the trim loads,
at their L so the ratio holds
diode node keeps the VCMFB pole
far above crossover} 400 80 0 0 0.25 0.25 {}
N 200 800 240 800 {lab=VBT}
N 280 800 340 800 {lab=VSS}
N 280 740 280 770 {lab=TC}
N 280 830 280 860 {lab=TS}
N 20 400 60 400 {lab=VCMS}
N 100 400 160 400 {lab=VSS}
N 100 340 100 370 {lab=SIDE}
N 100 430 100 460 {lab=TAIL}
N 380 400 420 400 {lab=VOCM}
N 460 400 520 400 {lab=VSS}
N 460 340 460 370 {lab=VCMFB}
N 460 430 460 460 {lab=TAIL}
N 20 0 60 0 {lab=SIDE}
N 100 0 160 0 {lab=VDD}
N 100 -60 100 -30 {lab=VDD}
N 100 30 100 60 {lab=SIDE}
N 380 0 420 0 {lab=VCMFB}
N 460 0 520 0 {lab=VDD}
N 460 -60 460 -30 {lab=VDD}
N 460 30 460 60 {lab=VCMFB}
N 560 800 600 800 {lab=VG}
N 640 800 700 800 {lab=VSS}
N 640 740 640 770 {lab=TAIL}
N 640 830 640 860 {lab=TC}
C {ipin.sym} -300 0 0 0 {name=p1 lab=VCMS}
C {ipin.sym} -300 40 0 0 {name=p2 lab=VOCM}
C {opin.sym} -300 80 0 1 {name=p3 lab=VCMFB}
C {ipin.sym} -300 120 0 0 {name=p4 lab=VBT}
C {ipin.sym} -300 160 0 0 {name=p7 lab=VG}
C {iopin.sym} -300 200 0 1 {name=p5 lab=VDD}
C {iopin.sym} -300 240 0 1 {name=p6 lab=VSS}
C {ipin.sym} -300 280 0 0 {name=p100 lab=PD_B}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=MT
l=1.25u
w=25.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 200 800 0 0 {name=l7 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 340 800 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 740 0 1 {name=l9 sig_type=std_logic lab=TC}
C {lab_pin.sym} 280 860 0 1 {name=l10 sig_type=std_logic lab=TS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 400 0 0 {name=MS
l=0.5u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 400 0 0 {name=l11 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 160 400 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 340 0 1 {name=l13 sig_type=std_logic lab=SIDE}
C {lab_pin.sym} 100 460 0 1 {name=l14 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 400 0 0 {name=MR
l=0.5u
w=40u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 400 0 0 {name=l15 sig_type=std_logic lab=VOCM}
C {lab_pin.sym} 520 400 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 340 0 1 {name=l17 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 460 460 0 1 {name=l18 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 0 0 0 {name=PS
l=0.75u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 0 0 0 {name=l19 sig_type=std_logic lab=SIDE}
C {lab_pin.sym} 160 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -60 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 60 0 1 {name=l22 sig_type=std_logic lab=SIDE}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=PR
l=0.75u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=l23 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 520 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -60 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 60 0 1 {name=l26 sig_type=std_logic lab=VCMFB}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 800 0 0 {name=MTC
l=0.5u
w=30u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 560 800 0 0 {name=l27 sig_type=std_logic lab=VG}
C {lab_pin.sym} 700 800 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 740 0 1 {name=l29 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 640 860 0 1 {name=l30 sig_type=std_logic lab=TC}
T {POWER-DOWN} 0 1250 0 0 0.5 0.5 {}
T {trim loads off} 40 1480 0 0 0.25 0.25 {}
N 20 1400 60 1400 {lab=PD_B}
N 100 1400 160 1400 {lab=VDD}
N 100 1340 100 1370 {lab=VDD}
N 100 1430 100 1460 {lab=VCMFB}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1400 0 0 {name=MVC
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
C {lab_pin.sym} 100 1460 0 1 {name=l1004 sig_type=std_logic lab=VCMFB}
T {opens MT's source, which the pair
holds up from VCMFB; wide, so it
drops about 1 mV} 400 1480 0 0 0.25 0.25 {}
N 380 1400 420 1400 {lab=PD_B}
N 460 1400 520 1400 {lab=VSS}
N 460 1340 460 1370 {lab=TS}
N 460 1430 460 1460 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1400 0 0 {name=MTS
l=0.13u
w=24u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 1400 0 0 {name=l1005 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 520 1400 0 1 {name=l1006 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 1340 0 1 {name=l1007 sig_type=std_logic lab=TS}
C {lab_pin.sym} 460 1460 0 1 {name=l1008 sig_type=std_logic lab=VSS}
