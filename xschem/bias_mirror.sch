v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -420 -80 0 0 0.5 0.5 {}
T {NMOS REFERENCE AND FILTER} 0 250 0 0 0.5 0.5 {}
T {PMOS MIRROR} 0 -150 0 0 0.5 0.5 {}
T {diode, unit of every
NMOS mirror (10 uA)
same L and finger as the tails} 40 480 0 0 0.25 0.25 {}
T {stacked diode: IREF sits two
VGS up and biases the cascode} 400 480 0 0 0.25 0.25 {}
T {about 100k: with CF filters the
diode and bench noise off the
tails (pole about 0.4 MHz)} 760 480 0 0 0.25 0.25 {}
T {about 2 pF, VBN filter} 1120 480 0 0 0.25 0.25 {}
T {one unit, feeds the
PMOS reference diode} 1480 480 0 0 0.25 0.25 {}
T {cascode: holds MB1 at the Vds
of MB0 and the tails, so VBP
does not follow the supply} 1840 480 0 0 0.25 0.25 {}
T {PMOS diode, unit of 10 uA
same finger as the fixed loads} 40 80 0 0 0.25 0.25 {}
T {replica branch current
matched to MPB: the lift
multiplies their mismatch} 400 80 0 0 0.25 0.25 {}
T {reference branch current
matched to MPA} 760 80 0 0 0.25 0.25 {}
T {RX feed, 3 units: fixed,
so RS - X follows the
replica current} 1840 80 0 0 0.25 0.25 {}
N 20 400 60 400 {lab=BASE}
N 100 400 160 400 {lab=VSS}
N 100 340 100 370 {lab=BASE}
N 100 430 100 460 {lab=VSS}
N 380 400 420 400 {lab=IREF}
N 460 400 520 400 {lab=VSS}
N 460 340 460 370 {lab=IREF}
N 460 430 460 460 {lab=BASE}
N 820 340 820 370 {lab=BASE}
N 820 430 820 460 {lab=VBN}
N 1180 340 1180 370 {lab=VBN}
N 1180 430 1180 460 {lab=VSS}
N 1460 400 1500 400 {lab=VBN}
N 1540 400 1600 400 {lab=VSS}
N 1540 340 1540 370 {lab=FEED}
N 1540 430 1540 460 {lab=VSS}
N 1820 400 1860 400 {lab=IREF}
N 1900 400 1960 400 {lab=VSS}
N 1900 340 1900 370 {lab=VBP}
N 1900 430 1900 460 {lab=FEED}
N 20 0 60 0 {lab=VBP}
N 100 0 160 0 {lab=VDD}
N 100 -60 100 -30 {lab=VDD}
N 100 30 100 60 {lab=VBP}
N 380 0 420 0 {lab=VBP}
N 460 0 520 0 {lab=VDD}
N 460 -60 460 -30 {lab=VDD}
N 460 30 460 60 {lab=ITA}
N 740 0 780 0 {lab=VBP}
N 820 0 880 0 {lab=VDD}
N 820 -60 820 -30 {lab=VDD}
N 820 30 820 60 {lab=ITB}
N 1820 0 1860 0 {lab=VBP}
N 1900 0 1960 0 {lab=VDD}
N 1900 -60 1900 -30 {lab=VDD}
N 1900 30 1900 60 {lab=ITX}
C {ipin.sym} -300 0 0 0 {name=p1 lab=IREF}
C {opin.sym} -300 40 0 1 {name=p2 lab=VBN}
C {opin.sym} -300 80 0 1 {name=p3 lab=VBP}
C {opin.sym} -300 160 0 1 {name=p5 lab=ITA}
C {opin.sym} -300 200 0 1 {name=p6 lab=ITB}
C {opin.sym} -300 280 0 1 {name=p50 lab=ITX}
C {iopin.sym} -300 320 0 1 {name=p8 lab=VDD}
C {iopin.sym} -300 360 0 1 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 400 0 0 {name=MB0
l=1.25u
w=6.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 400 0 0 {name=l10 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 160 400 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 340 0 1 {name=l12 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 100 460 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 400 0 0 {name=MBS
l=1.25u
w=6.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 400 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 520 400 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 340 0 1 {name=l16 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 460 460 0 1 {name=l17 sig_type=std_logic lab=BASE}
C {sg13g2_pr/rppd.sym} 820 400 0 0 {name=RF
w=0.5u
l=190u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 820 340 0 1 {name=l18 sig_type=std_logic lab=BASE}
C {lab_pin.sym} 820 460 0 1 {name=l19 sig_type=std_logic lab=VBN}
C {sg13g2_pr/cap_cmim.sym} 1180 400 0 0 {name=CF
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1180 340 0 1 {name=l20 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1180 460 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 400 0 0 {name=MB1
l=1.25u
w=6.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 400 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1600 400 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 340 0 1 {name=l24 sig_type=std_logic lab=FEED}
C {lab_pin.sym} 1540 460 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 400 0 0 {name=MBC
l=1.25u
w=6.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 400 0 0 {name=l26 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1960 400 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 340 0 1 {name=l28 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1900 460 0 1 {name=l29 sig_type=std_logic lab=FEED}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 0 0 0 {name=MP0
l=2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 0 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 160 0 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -60 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 60 0 1 {name=l33 sig_type=std_logic lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=MPA
l=2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=l34 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 520 0 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -60 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 60 0 1 {name=l37 sig_type=std_logic lab=ITA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPB
l=2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 0 0 0 {name=l38 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 880 0 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -60 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 60 0 1 {name=l41 sig_type=std_logic lab=ITB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=MPX
l=2u
w=30u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 0 0 0 {name=l51 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1960 0 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 -60 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 60 0 1 {name=l54 sig_type=std_logic lab=ITX}
