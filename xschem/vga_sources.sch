v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -420 -80 0 0 0.5 0.5 {}
T {TAILS} 0 250 0 0 0.5 0.5 {}
T {LOADS} 0 -150 0 0 0.5 0.5 {}
T {tail, 25 units = 250 uA
200 um^2 for offset
Vdsat about 0.15 V under V_S = 0.3 V} 40 480 0 0 0.25 0.25 {}
T {matched to M3} 400 480 0 0 0.25 0.25 {}
T {fixed load, 19 PMOS units
about 75 % of I_T
380 um^2 for offset, L=2u for ro} 40 80 0 0 0.25 0.25 {}
T {matched to M5} 400 80 0 0 0.25 0.25 {}
T {trim load, 6 short units
CMFB share about 25 %
short L keeps the VCMFB pole
far above crossover} 760 80 0 0 0.25 0.25 {}
T {matched to M5T} 1120 80 0 0 0.25 0.25 {}
N 20 400 60 400 {lab=VBN}
N 100 400 160 400 {lab=VSS}
N 100 340 100 370 {lab=S1}
N 100 430 100 460 {lab=VSS}
N 380 400 420 400 {lab=VBN}
N 460 400 520 400 {lab=VSS}
N 460 340 460 370 {lab=S2}
N 460 430 460 460 {lab=VSS}
N 20 0 60 0 {lab=VBP}
N 100 0 160 0 {lab=VDD}
N 100 -60 100 -30 {lab=VDD}
N 100 30 100 60 {lab=OUTP}
N 380 0 420 0 {lab=VBP}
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
C {opin.sym} -300 0 0 1 {name=p1 lab=OUTP}
C {opin.sym} -300 40 0 1 {name=p2 lab=OUTN}
C {opin.sym} -300 80 0 1 {name=p3 lab=S1}
C {opin.sym} -300 120 0 1 {name=p4 lab=S2}
C {ipin.sym} -300 160 0 0 {name=p5 lab=VCMFB}
C {ipin.sym} -300 200 0 0 {name=p6 lab=VBN}
C {ipin.sym} -300 240 0 0 {name=p7 lab=VBP}
C {iopin.sym} -300 280 0 1 {name=p8 lab=VDD}
C {iopin.sym} -300 320 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 400 0 0 {name=M3
l=1.25u
w=160u
ng=25
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 400 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 160 400 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 340 0 1 {name=l12 sig_type=std_logic lab=S1}
C {lab_pin.sym} 100 460 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 400 0 0 {name=M4
l=1.25u
w=160u
ng=25
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 400 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 520 400 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 340 0 1 {name=l16 sig_type=std_logic lab=S2}
C {lab_pin.sym} 460 460 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 0 0 0 {name=M5
l=2u
w=190u
ng=19
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 0 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 160 0 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -60 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 60 0 1 {name=l21 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=M6
l=2u
w=190u
ng=19
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 520 0 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -60 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 60 0 1 {name=l25 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M5T
l=0.5u
w=15u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 0 0 0 {name=l26 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 880 0 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -60 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 60 0 1 {name=l29 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=M6T
l=0.5u
w=15u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 0 0 0 {name=l30 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 1240 0 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -60 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 60 0 1 {name=l33 sig_type=std_logic lab=OUTN}
