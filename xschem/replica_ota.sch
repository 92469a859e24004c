v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -420 -80 0 0 0.5 0.5 {}
T {TAIL} 0 650 0 0 0.5 0.5 {}
T {INPUT PAIR} 0 250 0 0 0.5 0.5 {}
T {MIRROR} 0 -150 0 0 0.5 0.5 {}
T {COMPENSATION} 0 1050 0 0 0.5 0.5 {}
T {tail, a quarter unit (about 2.5 uA):
weak inversion for gain, and a
low gm keeps the crossover
below the pole at TA} 220 880 0 0 0.25 0.25 {}
T {input on INP, 192 um^2: L=24u for
gain (NMOS gm/gds 60 to 80 here),
small enough to keep the pole
at TA above crossover} 40 480 0 0 0.25 0.25 {}
T {input on INN, matched to MP} 400 480 0 0 0.25 0.25 {}
T {diode, 80 um^2 for matching,
short enough to keep the mirror
pole above the crossover;
W sets MIR mid-way in the
VCTRL range (systematic offset)} 40 80 0 0 0.25 0.25 {}
T {output, matched to PD} 400 80 0 0 0.25 0.25 {}
T {about 20 pF, dominant pole of
the replica loop, holds VCTRL
through code steps} 40 1280 0 0 0.25 0.25 {}
T {INP is the non-inverting
input, on the diode side} -420 380 0 0 0.3 0.3 {}
N 200 800 240 800 {lab=VBN}
N 280 800 340 800 {lab=VSS}
N 280 740 280 770 {lab=TAIL}
N 280 830 280 860 {lab=TS}
N 20 400 60 400 {lab=INP}
N 100 400 160 400 {lab=VSS}
N 100 340 100 370 {lab=MIR}
N 100 430 100 460 {lab=TAIL}
N 380 400 420 400 {lab=INN}
N 460 400 520 400 {lab=VSS}
N 460 340 460 370 {lab=OI}
N 460 430 460 460 {lab=TAIL}
N 20 0 60 0 {lab=MIR}
N 100 0 160 0 {lab=VDD}
N 100 -60 100 -30 {lab=VDD}
N 100 30 100 60 {lab=MIR}
N 380 0 420 0 {lab=MIR}
N 460 0 520 0 {lab=VDD}
N 460 -60 460 -30 {lab=VDD}
N 460 30 460 60 {lab=OI}
N 100 1140 100 1170 {lab=OUT}
N 100 1230 100 1260 {lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 40 0 0 {name=p2 lab=INN}
C {opin.sym} -300 80 0 1 {name=p3 lab=OUT}
C {ipin.sym} -300 120 0 0 {name=p4 lab=VBN}
C {iopin.sym} -300 160 0 1 {name=p5 lab=VDD}
C {iopin.sym} -300 200 0 1 {name=p6 lab=VSS}
C {ipin.sym} -300 240 0 0 {name=p100 lab=RUN}
C {ipin.sym} -300 280 0 0 {name=p101 lab=RUN_B}
C {ipin.sym} -300 320 0 0 {name=p102 lab=PD_B}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=MT
l=1.25u
w=1.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 200 800 0 0 {name=l7 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 340 800 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 740 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 860 0 1 {name=l10 sig_type=std_logic lab=TS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 400 0 0 {name=MP
l=24u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 400 0 0 {name=l11 sig_type=std_logic lab=INP}
C {lab_pin.sym} 160 400 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 340 0 1 {name=l13 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 100 460 0 1 {name=l14 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 400 0 0 {name=MN
l=24u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 400 0 0 {name=l15 sig_type=std_logic lab=INN}
C {lab_pin.sym} 520 400 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 340 0 1 {name=l17 sig_type=std_logic lab=OI}
C {lab_pin.sym} 460 460 0 1 {name=l18 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 0 0 0 {name=PD
l=8u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 0 0 0 {name=l19 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 160 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 -60 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 60 0 1 {name=l22 sig_type=std_logic lab=MIR}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=PO
l=8u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 0 0 0 {name=l23 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 520 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -60 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 60 0 1 {name=l26 sig_type=std_logic lab=OI}
C {sg13g2_pr/cap_cmim.sym} 100 1200 0 0 {name=C
model=cap_cmim
w=115u
l=115u
m=1
spiceprefix=X
}
C {lab_pin.sym} 100 1140 0 1 {name=l27 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 100 1260 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {HOLD} 0 1450 0 0 0.5 0.5 {}
T {opens the tail's source and
MHM shuts the mirror, so
nothing drains VCTRL on the 20 pF
until the bias is back} 40 1680 0 0 0.25 0.25 {}
N 20 1600 60 1600 {lab=RUN}
N 100 1600 160 1600 {lab=VSS}
N 100 1540 100 1570 {lab=TS}
N 100 1630 100 1660 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1600 0 0 {name=MTS
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1600 0 0 {name=l1001 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 160 1600 0 1 {name=l1002 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 1540 0 1 {name=l1003 sig_type=std_logic lab=TS}
C {lab_pin.sym} 100 1660 0 1 {name=l1004 sig_type=std_logic lab=VSS}
N 380 1600 420 1600 {lab=RUN}
N 460 1600 520 1600 {lab=VDD}
N 460 1540 460 1570 {lab=VDD}
N 460 1630 460 1660 {lab=MIR}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1600 0 0 {name=MHM
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 1600 0 0 {name=l1005 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 520 1600 0 1 {name=l1006 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 1540 0 1 {name=l1007 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 1660 0 1 {name=l1008 sig_type=std_logic lab=MIR}
T {lifts the tail's source while the
bias is off, so MN is off with a
negative Vgs; on PD_B, so it cannot
feed the tail while the bias returns} 760 1680 0 0 0.25 0.25 {}
N 740 1600 780 1600 {lab=PD_B}
N 820 1600 880 1600 {lab=VDD}
N 820 1540 820 1570 {lab=VDD}
N 820 1630 820 1660 {lab=TS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MTU
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 1600 0 0 {name=l1009 sig_type=std_logic lab=PD_B}
C {lab_pin.sym} 880 1600 0 1 {name=l1010 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1540 0 1 {name=l1011 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1660 0 1 {name=l1012 sig_type=std_logic lab=TS}
T {OUTPUT SWITCH} 0 1950 0 0 0.5 0.5 {}
T {joins OI to OUT while RUN is high:
with the tail open, the pair would
join OUT to MIR, which MHM pulls
to VDD, and drag the held output;
small, it carries only the output
current} 40 2180 0 0 0.25 0.25 {}
N 20 2100 60 2100 {lab=RUN}
N 100 2100 160 2100 {lab=VSS}
N 100 2040 100 2070 {lab=OI}
N 100 2130 100 2160 {lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 2100 0 0 {name=MON
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2100 0 0 {name=l1013 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 160 2100 0 1 {name=l1014 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 2040 0 1 {name=l1015 sig_type=std_logic lab=OI}
C {lab_pin.sym} 100 2160 0 1 {name=l1016 sig_type=std_logic lab=OUT}
T {PMOS half, twice MON's width
for an even on-resistance} 400 2180 0 0 0.25 0.25 {}
N 380 2100 420 2100 {lab=RUN_B}
N 460 2100 520 2100 {lab=VDD}
N 460 2040 460 2070 {lab=OUT}
N 460 2130 460 2160 {lab=OI}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2100 0 0 {name=MOP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 2100 0 0 {name=l1017 sig_type=std_logic lab=RUN_B}
C {lab_pin.sym} 520 2100 0 1 {name=l1018 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 2040 0 1 {name=l1019 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 460 2160 0 1 {name=l1020 sig_type=std_logic lab=OI}
