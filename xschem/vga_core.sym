v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -190 80 -190 {}
L 4 80 -190 80 190 {}
L 4 -80 190 80 190 {}
L 4 -80 -190 -80 190 {}
L 4 -100 -170 -80 -170 {}
L 4 -100 -150 -80 -150 {}
L 4 80 -170 100 -170 {}
L 4 80 -150 100 -150 {}
L 4 80 -130 100 -130 {}
L 4 -100 -130 -80 -130 {}
L 4 -100 -110 -80 -110 {}
L 4 -100 -90 -80 -90 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 -100 90 -80 90 {}
L 4 -100 110 -80 110 {}
L 4 -100 130 -80 130 {}
L 4 -100 150 -80 150 {}
L 4 -100 170 -80 170 {}
B 5 -102.5 -172.5 -97.5 -167.5 {name=INP dir=in}
B 5 -102.5 -152.5 -97.5 -147.5 {name=INN dir=in}
B 5 97.5 -172.5 102.5 -167.5 {name=OUTP dir=out}
B 5 97.5 -152.5 102.5 -147.5 {name=OUTN dir=out}
B 5 97.5 -132.5 102.5 -127.5 {name=VCMS dir=out}
B 5 -102.5 -132.5 -97.5 -127.5 {name=S1 dir=inout}
B 5 -102.5 -112.5 -97.5 -107.5 {name=S2 dir=inout}
B 5 -102.5 -92.5 -97.5 -87.5 {name=GT0 dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=GT1 dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=GT2 dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=GT3 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=GT4 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=VCTRL dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=TA dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=TB dir=inout}
B 5 -102.5 67.5 -97.5 72.5 {name=RS dir=inout}
B 5 -102.5 87.5 -97.5 92.5 {name=VG dir=inout}
B 5 -102.5 107.5 -97.5 112.5 {name=MD dir=inout}
B 5 -102.5 127.5 -97.5 132.5 {name=VBT dir=in}
B 5 -102.5 147.5 -97.5 152.5 {name=VDD dir=inout}
B 5 -102.5 167.5 -97.5 172.5 {name=VSS dir=inout}
T {INP} -75 -176 0 0 0.2 0.2 {}
T {INN} -75 -156 0 0 0.2 0.2 {}
T {OUTP} 75 -176 0 1 0.2 0.2 {}
T {OUTN} 75 -156 0 1 0.2 0.2 {}
T {VCMS} 75 -136 0 1 0.2 0.2 {}
T {S1} -75 -136 0 0 0.2 0.2 {}
T {S2} -75 -116 0 0 0.2 0.2 {}
T {GT0} -75 -96 0 0 0.2 0.2 {}
T {GT1} -75 -76 0 0 0.2 0.2 {}
T {GT2} -75 -56 0 0 0.2 0.2 {}
T {GT3} -75 -36 0 0 0.2 0.2 {}
T {GT4} -75 -16 0 0 0.2 0.2 {}
T {VCTRL} -75 4 0 0 0.2 0.2 {}
T {TA} -75 24 0 0 0.2 0.2 {}
T {TB} -75 44 0 0 0.2 0.2 {}
T {RS} -75 64 0 0 0.2 0.2 {}
T {VG} -75 84 0 0 0.2 0.2 {}
T {MD} -75 104 0 0 0.2 0.2 {}
T {VBT} -75 124 0 0 0.2 0.2 {}
T {VDD} -75 144 0 0 0.2 0.2 {}
T {VSS} -75 164 0 0 0.2 0.2 {}
T {@symname} -80 -220 0 0 0.3 0.3 {}
T {@name} -80 195 0 0 0.2 0.2 {}
