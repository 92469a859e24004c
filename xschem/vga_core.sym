v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 80 -200 80 200 {}
L 4 -80 200 80 200 {}
L 4 -80 -200 -80 200 {}
L 4 -100 -180 -80 -180 {}
L 4 -100 -160 -80 -160 {}
L 4 80 -180 100 -180 {}
L 4 80 -160 100 -160 {}
L 4 80 -140 100 -140 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 -100 160 -80 160 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=INP dir=in}
B 5 -102.5 -162.5 -97.5 -157.5 {name=INN dir=in}
B 5 97.5 -182.5 102.5 -177.5 {name=OUTP dir=out}
B 5 97.5 -162.5 102.5 -157.5 {name=OUTN dir=out}
B 5 97.5 -142.5 102.5 -137.5 {name=VCMS dir=out}
B 5 -102.5 -142.5 -97.5 -137.5 {name=S1 dir=inout}
B 5 -102.5 -122.5 -97.5 -117.5 {name=S2 dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=GT0 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=GT1 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=GT2 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=GT3 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=GT4 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VCTRL dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=TA dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=TB dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=RS dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=VG dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=VGB dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=MD dir=inout}
B 5 -102.5 137.5 -97.5 142.5 {name=VBT dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=VDD dir=inout}
B 5 -102.5 177.5 -97.5 182.5 {name=VSS dir=inout}
T {INP} -75 -186 0 0 0.2 0.2 {}
T {INN} -75 -166 0 0 0.2 0.2 {}
T {OUTP} 75 -186 0 1 0.2 0.2 {}
T {OUTN} 75 -166 0 1 0.2 0.2 {}
T {VCMS} 75 -146 0 1 0.2 0.2 {}
T {S1} -75 -146 0 0 0.2 0.2 {}
T {S2} -75 -126 0 0 0.2 0.2 {}
T {GT0} -75 -106 0 0 0.2 0.2 {}
T {GT1} -75 -86 0 0 0.2 0.2 {}
T {GT2} -75 -66 0 0 0.2 0.2 {}
T {GT3} -75 -46 0 0 0.2 0.2 {}
T {GT4} -75 -26 0 0 0.2 0.2 {}
T {VCTRL} -75 -6 0 0 0.2 0.2 {}
T {TA} -75 14 0 0 0.2 0.2 {}
T {TB} -75 34 0 0 0.2 0.2 {}
T {RS} -75 54 0 0 0.2 0.2 {}
T {VG} -75 74 0 0 0.2 0.2 {}
T {VGB} -75 94 0 0 0.2 0.2 {}
T {MD} -75 114 0 0 0.2 0.2 {}
T {VBT} -75 134 0 0 0.2 0.2 {}
T {VDD} -75 154 0 0 0.2 0.2 {}
T {VSS} -75 174 0 0 0.2 0.2 {}
T {@symname} -80 -230 0 0 0.3 0.3 {}
T {@name} -80 205 0 0 0.2 0.2 {}
