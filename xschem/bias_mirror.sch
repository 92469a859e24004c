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
T {replica branch current, 15 uA
for a 0.3 V replica drop,
matched to MPB: the lift
multiplies their mismatch} 400 80 0 0 0.25 0.25 {}
T {reference branch current
matched to MPA} 760 80 0 0 0.25 0.25 {}
T {RX feed, 4.5 units: fixed,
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
C {ipin.sym} -300 400 0 0 {name=p100 lab=PD}
C {ipin.sym} -300 440 0 0 {name=p101 lab=PD_B}
C {opin.sym} -300 480 0 1 {name=p102 lab=RUN}
C {opin.sym} -300 520 0 1 {name=p103 lab=RUN_B}
C {opin.sym} -300 560 0 1 {name=p104 lab=JOIN}
C {opin.sym} -300 600 0 1 {name=p105 lab=JOIN_B}
C {opin.sym} -300 640 0 1 {name=p106 lab=SLEEP}
C {opin.sym} -300 680 0 1 {name=p107 lab=SLEEP_B}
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
w=15u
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
w=15u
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
w=45u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 0 0 0 {name=l51 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1960 0 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 -60 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 60 0 1 {name=l54 sig_type=std_logic lab=ITX}
T {POWER-DOWN} 0 850 0 0 0.5 0.5 {}
T {shunts the bench's 10 uA to VSS
while SLEEP is high, IREF a few mV} 40 1080 0 0 0.25 0.25 {}
N 20 1000 60 1000 {lab=SLEEP}
N 100 1000 160 1000 {lab=VSS}
N 100 940 100 970 {lab=IREF}
N 100 1030 100 1060 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1000 0 0 {name=MIS
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1000 0 0 {name=l1001 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 160 1000 0 1 {name=l1002 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 940 0 1 {name=l1003 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 100 1060 0 1 {name=l1004 sig_type=std_logic lab=VSS}
T {VBN to VSS, drains CF in ns} 400 1080 0 0 0.25 0.25 {}
N 380 1000 420 1000 {lab=SLEEP}
N 460 1000 520 1000 {lab=VSS}
N 460 940 460 970 {lab=VBN}
N 460 1030 460 1060 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1000 0 0 {name=MVN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 1000 0 0 {name=l1005 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 520 1000 0 1 {name=l1006 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 940 0 1 {name=l1007 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 460 1060 0 1 {name=l1008 sig_type=std_logic lab=VSS}
T {VBP to VDD} 760 1080 0 0 0.25 0.25 {}
N 740 1000 780 1000 {lab=SLEEP_B}
N 820 1000 880 1000 {lab=VDD}
N 820 940 820 970 {lab=VDD}
N 820 1030 820 1060 {lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MVP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 1000 0 0 {name=l1009 sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} 880 1000 0 1 {name=l1010 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 940 0 1 {name=l1011 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1060 0 1 {name=l1012 sig_type=std_logic lab=VBP}
T {WAKE DELAY} 0 1250 0 0 0.5 0.5 {}
T {about 200 kohm with RD1 into MCD:
RUN comes about 1.3 us after EN
at tt, once VBN, VBP and the load
reference are back; 1 Mohm here
left ngspice no operating point
at slow_cold} 40 1480 0 0 0.25 0.25 {}
N 80 1340 80 1370 {lab=PD_B}
N 80 1430 80 1460 {lab=DM}
C {sg13g2_pr/rhigh.sym} 80 1400 0 0 {name=RD0
w=0.5u
l=34u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 80 1340 0 1 {name=l1013 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 80 1460 0 1 {name=l1014 sig_type=std_logic lab=DM}
N 440 1340 440 1370 {lab=DM}
N 440 1430 440 1460 {lab=DLY}
C {sg13g2_pr/rhigh.sym} 440 1400 0 0 {name=RD1
w=0.5u
l=34u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 440 1340 0 1 {name=l1015 sig_type=std_logic lab=DM}
C {lab_pin.sym} 440 1460 0 1 {name=l1016 sig_type=std_logic lab=DLY}
T {gate capacitor, about 12 pF
(a MIM would take five times
the area)} 760 1480 0 0 0.25 0.25 {}
N 740 1400 780 1400 {lab=DLY}
N 820 1400 880 1400 {lab=VSS}
N 820 1340 820 1370 {lab=VSS}
N 820 1430 820 1460 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MCD
l=30u
w=50u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 1400 0 0 {name=l1017 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 880 1400 0 1 {name=l1018 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1340 0 1 {name=l1019 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1460 0 1 {name=l1020 sig_type=std_logic lab=VSS}
T {empties CD at once when EN falls,
so RUN falls with PD} 1120 1480 0 0 0.25 0.25 {}
N 1100 1400 1140 1400 {lab=PD}
N 1180 1400 1240 1400 {lab=VSS}
N 1180 1340 1180 1370 {lab=DLY}
N 1180 1430 1180 1460 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1400 0 0 {name=MDD
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 1400 0 0 {name=l1021 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1240 1400 0 1 {name=l1022 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1340 0 1 {name=l1023 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 1180 1460 0 1 {name=l1024 sig_type=std_logic lab=VSS}
T {PMOS long, to limit the crowbar
current on the slow edge; the NMOS
is short, which leaks least at 125 C} 40 1780 0 0 0.25 0.25 {}
N 20 1700 60 1700 {lab=DLY}
N 100 1700 160 1700 {lab=VDD}
N 100 1640 100 1670 {lab=VDD}
N 100 1730 100 1760 {lab=RUNI}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1700 0 0 {name=MI1P
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1700 0 0 {name=l1025 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 160 1700 0 1 {name=l1026 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 1640 0 1 {name=l1027 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 1760 0 1 {name=l1028 sig_type=std_logic lab=RUNI}
N 20 1900 60 1900 {lab=DLY}
N 100 1900 160 1900 {lab=VSS}
N 100 1840 100 1870 {lab=RUNI}
N 100 1930 100 1960 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1900 0 0 {name=MI1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1900 0 0 {name=l1029 sig_type=std_logic lab=DLY}
C {lab_pin.sym} 160 1900 0 1 {name=l1030 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 1840 0 1 {name=l1031 sig_type=std_logic lab=RUNI}
C {lab_pin.sym} 100 1960 0 1 {name=l1032 sig_type=std_logic lab=VSS}
T {RUN drives the hold switches} 400 1780 0 0 0.25 0.25 {}
N 380 1700 420 1700 {lab=RUNI}
N 460 1700 520 1700 {lab=VDD}
N 460 1640 460 1670 {lab=VDD}
N 460 1730 460 1760 {lab=RUN}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1700 0 0 {name=MI2P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 1700 0 0 {name=l1033 sig_type=std_logic lab=RUNI}
C {lab_pin.sym} 520 1700 0 1 {name=l1034 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 1640 0 1 {name=l1035 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 1760 0 1 {name=l1036 sig_type=std_logic lab=RUN}
N 380 1900 420 1900 {lab=RUNI}
N 460 1900 520 1900 {lab=VSS}
N 460 1840 460 1870 {lab=RUN}
N 460 1930 460 1960 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1900 0 0 {name=MI2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 1900 0 0 {name=l1037 sig_type=std_logic lab=RUNI}
C {lab_pin.sym} 520 1900 0 1 {name=l1038 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 1840 0 1 {name=l1039 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 460 1960 0 1 {name=l1040 sig_type=std_logic lab=VSS}
N 740 1700 780 1700 {lab=RUN}
N 820 1700 880 1700 {lab=VDD}
N 820 1640 820 1670 {lab=VDD}
N 820 1730 820 1760 {lab=RUN_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1700 0 0 {name=MI3P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 1700 0 0 {name=l1041 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 880 1700 0 1 {name=l1042 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1640 0 1 {name=l1043 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1760 0 1 {name=l1044 sig_type=std_logic lab=RUN_B}
N 740 1900 780 1900 {lab=RUN}
N 820 1900 880 1900 {lab=VSS}
N 820 1840 820 1870 {lab=RUN_B}
N 820 1930 820 1960 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1900 0 0 {name=MI3N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 1900 0 0 {name=l1045 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 880 1900 0 1 {name=l1046 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1840 0 1 {name=l1047 sig_type=std_logic lab=RUN_B}
C {lab_pin.sym} 820 1960 0 1 {name=l1048 sig_type=std_logic lab=VSS}
T {SLEEP} 0 2150 0 0 0.5 0.5 {}
T {NOR of PD_B and JOIN into SLI:
series pull-ups twice the
pull-downs, for even edges} 40 2380 0 0 0.25 0.25 {}
N 20 2300 60 2300 {lab=PD_B}
N 100 2300 160 2300 {lab=VDD}
N 100 2240 100 2270 {lab=VDD}
N 100 2330 100 2360 {lab=NRS}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 2300 0 0 {name=NR1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2300 0 0 {name=l1049 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 160 2300 0 1 {name=l1050 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 2240 0 1 {name=l1051 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 2360 0 1 {name=l1052 sig_type=std_logic lab=NRS}
T {second pull-up, on JOIN,
matched to NR1} 400 2380 0 0 0.25 0.25 {}
N 380 2300 420 2300 {lab=JOIN}
N 460 2300 520 2300 {lab=VDD}
N 460 2240 460 2270 {lab=NRS}
N 460 2330 460 2360 {lab=SLI}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2300 0 0 {name=NR2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 2300 0 0 {name=l1053 sig_type=std_logic lab=JOIN}
C {lab_pin.sym} 520 2300 0 1 {name=l1054 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 2240 0 1 {name=l1055 sig_type=std_logic lab=NRS}
C {lab_pin.sym} 460 2360 0 1 {name=l1056 sig_type=std_logic lab=SLI}
T {pull-down on PD_B, minimum width:
SLI drives only the SLEEP_B
buffer; SLEEP falls as soon
as EN rises} 40 2680 0 0 0.25 0.25 {}
N 20 2600 60 2600 {lab=PD_B}
N 100 2600 160 2600 {lab=VSS}
N 100 2540 100 2570 {lab=SLI}
N 100 2630 100 2660 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 2600 0 0 {name=NR3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2600 0 0 {name=l1057 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 160 2600 0 1 {name=l1058 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 2540 0 1 {name=l1059 sig_type=std_logic lab=SLI}
C {lab_pin.sym} 100 2660 0 1 {name=l1060 sig_type=std_logic lab=VSS}
T {pull-down on JOIN, matched to NR3:
SLEEP rises only once JOIN has
fallen, so on any EN pulse the
loops are held and the pair's
gates cut from VG before the
bias goes} 400 2680 0 0 0.25 0.25 {}
N 380 2600 420 2600 {lab=JOIN}
N 460 2600 520 2600 {lab=VSS}
N 460 2540 460 2570 {lab=SLI}
N 460 2630 460 2660 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2600 0 0 {name=NR4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 2600 0 0 {name=l1061 sig_type=std_logic lab=JOIN}
C {lab_pin.sym} 520 2600 0 1 {name=l1062 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 2540 0 1 {name=l1063 sig_type=std_logic lab=SLI}
C {lab_pin.sym} 460 2660 0 1 {name=l1064 sig_type=std_logic lab=VSS}
T {SLEEP_B buffer: a few ns into some
300 fF of switch gates; small, as
it leaks VDD to VSS while asleep} 760 2380 0 0 0.25 0.25 {}
N 740 2300 780 2300 {lab=SLI}
N 820 2300 880 2300 {lab=VDD}
N 820 2240 820 2270 {lab=VDD}
N 820 2330 820 2360 {lab=SLEEP_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2300 0 0 {name=SB1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 2300 0 0 {name=l1065 sig_type=std_logic lab=SLI}
C {lab_pin.sym} 880 2300 0 1 {name=l1066 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2240 0 1 {name=l1067 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2360 0 1 {name=l1068 sig_type=std_logic lab=SLEEP_B}
T {pull-down, half SB1} 760 2680 0 0 0.25 0.25 {}
N 740 2600 780 2600 {lab=SLI}
N 820 2600 880 2600 {lab=VSS}
N 820 2540 820 2570 {lab=SLEEP_B}
N 820 2630 820 2660 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2600 0 0 {name=SB2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 2600 0 0 {name=l1069 sig_type=std_logic lab=SLI}
C {lab_pin.sym} 880 2600 0 1 {name=l1070 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2540 0 1 {name=l1071 sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} 820 2660 0 1 {name=l1072 sig_type=std_logic lab=VSS}
T {SLEEP buffer, as SB1} 1120 2380 0 0 0.25 0.25 {}
N 1100 2300 1140 2300 {lab=SLEEP_B}
N 1180 2300 1240 2300 {lab=VDD}
N 1180 2240 1180 2270 {lab=VDD}
N 1180 2330 1180 2360 {lab=SLEEP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 2300 0 0 {name=SL1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 2300 0 0 {name=l1073 sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} 1240 2300 0 1 {name=l1074 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 2240 0 1 {name=l1075 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 2360 0 1 {name=l1076 sig_type=std_logic lab=SLEEP}
T {pull-down, half SL1} 1120 2680 0 0 0.25 0.25 {}
N 1100 2600 1140 2600 {lab=SLEEP_B}
N 1180 2600 1240 2600 {lab=VSS}
N 1180 2540 1180 2570 {lab=SLEEP}
N 1180 2630 1180 2660 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 2600 0 0 {name=SL2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 2600 0 0 {name=l1077 sig_type=std_logic lab=SLEEP_B}
C {lab_pin.sym} 1240 2600 0 1 {name=l1078 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 2540 0 1 {name=l1079 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 1180 2660 0 1 {name=l1080 sig_type=std_logic lab=VSS}
T {JOIN DELAY} 0 2950 0 0 0.5 0.5 {}
T {about 150 kohm with RE1 into MCE:
JOIN comes about 1 us after RUN,
made the way RUN is from PD_B} 40 3180 0 0 0.25 0.25 {}
N 80 3040 80 3070 {lab=RUN}
N 80 3130 80 3160 {lab=EM}
C {sg13g2_pr/rhigh.sym} 80 3100 0 0 {name=RE0
w=0.5u
l=25u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 80 3040 0 1 {name=l1081 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 80 3160 0 1 {name=l1082 sig_type=std_logic lab=EM}
T {second half, matched to RE0} 400 3180 0 0 0.25 0.25 {}
N 440 3040 440 3070 {lab=EM}
N 440 3130 440 3160 {lab=DLJ}
C {sg13g2_pr/rhigh.sym} 440 3100 0 0 {name=RE1
w=0.5u
l=25u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 440 3040 0 1 {name=l1083 sig_type=std_logic lab=EM}
C {lab_pin.sym} 440 3160 0 1 {name=l1084 sig_type=std_logic lab=DLJ}
T {gate capacitor like MCD,
about 12 pF} 760 3180 0 0 0.25 0.25 {}
N 740 3100 780 3100 {lab=DLJ}
N 820 3100 880 3100 {lab=VSS}
N 820 3040 820 3070 {lab=VSS}
N 820 3130 820 3160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3100 0 0 {name=MCE
l=30u
w=50u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 3100 0 0 {name=l1085 sig_type=std_logic lab=DLJ}
C {lab_pin.sym} 880 3100 0 1 {name=l1086 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 3040 0 1 {name=l1087 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 3160 0 1 {name=l1088 sig_type=std_logic lab=VSS}
T {empties the delay at once when
RUN falls, so JOIN falls with
RUN; sized like MDD} 1120 3180 0 0 0.25 0.25 {}
N 1100 3100 1140 3100 {lab=RUN_B}
N 1180 3100 1240 3100 {lab=VSS}
N 1180 3040 1180 3070 {lab=DLJ}
N 1180 3130 1180 3160 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 3100 0 0 {name=MDE
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 3100 0 0 {name=l1089 sig_type=std_logic lab=RUN_B}
C {lab_pin.sym} 1240 3100 0 1 {name=l1090 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 3040 0 1 {name=l1091 sig_type=std_logic lab=DLJ}
C {lab_pin.sym} 1180 3160 0 1 {name=l1092 sig_type=std_logic lab=VSS}
T {as MI1P, long against crowbar
current on the slow edge} 40 3480 0 0 0.25 0.25 {}
N 20 3400 60 3400 {lab=DLJ}
N 100 3400 160 3400 {lab=VDD}
N 100 3340 100 3370 {lab=VDD}
N 100 3430 100 3460 {lab=JOINI}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 3400 0 0 {name=MJ1P
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 3400 0 0 {name=l1093 sig_type=std_logic lab=DLJ}
C {lab_pin.sym} 160 3400 0 1 {name=l1094 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 3340 0 1 {name=l1095 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 3460 0 1 {name=l1096 sig_type=std_logic lab=JOINI}
T {as MI1N, short for low leakage} 40 3780 0 0 0.25 0.25 {}
N 20 3700 60 3700 {lab=DLJ}
N 100 3700 160 3700 {lab=VSS}
N 100 3640 100 3670 {lab=JOINI}
N 100 3730 100 3760 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 3700 0 0 {name=MJ1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3700 0 0 {name=l1097 sig_type=std_logic lab=DLJ}
C {lab_pin.sym} 160 3700 0 1 {name=l1098 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 3640 0 1 {name=l1099 sig_type=std_logic lab=JOINI}
C {lab_pin.sym} 100 3760 0 1 {name=l1100 sig_type=std_logic lab=VSS}
T {JOIN into the SLEEP NOR;
small, it leaks while asleep} 400 3480 0 0 0.25 0.25 {}
N 380 3400 420 3400 {lab=JOINI}
N 460 3400 520 3400 {lab=VDD}
N 460 3340 460 3370 {lab=VDD}
N 460 3430 460 3460 {lab=JOIN}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 3400 0 0 {name=MJ2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 3400 0 0 {name=l1101 sig_type=std_logic lab=JOINI}
C {lab_pin.sym} 520 3400 0 1 {name=l1102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 3340 0 1 {name=l1103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 3460 0 1 {name=l1104 sig_type=std_logic lab=JOIN}
T {half MJ2P} 400 3780 0 0 0.25 0.25 {}
N 380 3700 420 3700 {lab=JOINI}
N 460 3700 520 3700 {lab=VSS}
N 460 3640 460 3670 {lab=JOIN}
N 460 3730 460 3760 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3700 0 0 {name=MJ2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 3700 0 0 {name=l1105 sig_type=std_logic lab=JOINI}
C {lab_pin.sym} 520 3700 0 1 {name=l1106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 3640 0 1 {name=l1107 sig_type=std_logic lab=JOIN}
C {lab_pin.sym} 460 3760 0 1 {name=l1108 sig_type=std_logic lab=VSS}
T {JOIN_B for ms_ota's gate-bias
switch, one small gate} 760 3480 0 0 0.25 0.25 {}
N 740 3400 780 3400 {lab=JOIN}
N 820 3400 880 3400 {lab=VDD}
N 820 3340 820 3370 {lab=VDD}
N 820 3430 820 3460 {lab=JOIN_B}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3400 0 0 {name=MJ3P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 3400 0 0 {name=l1109 sig_type=std_logic lab=JOIN}
C {lab_pin.sym} 880 3400 0 1 {name=l1110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 3340 0 1 {name=l1111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 3460 0 1 {name=l1112 sig_type=std_logic lab=JOIN_B}
T {half MJ3P} 760 3780 0 0 0.25 0.25 {}
N 740 3700 780 3700 {lab=JOIN}
N 820 3700 880 3700 {lab=VSS}
N 820 3640 820 3670 {lab=JOIN_B}
N 820 3730 820 3760 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3700 0 0 {name=MJ3N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 3700 0 0 {name=l1113 sig_type=std_logic lab=JOIN}
C {lab_pin.sym} 880 3700 0 1 {name=l1114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 3640 0 1 {name=l1115 sig_type=std_logic lab=JOIN_B}
C {lab_pin.sym} 820 3760 0 1 {name=l1116 sig_type=std_logic lab=VSS}
