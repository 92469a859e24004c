v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 100 {}
L 4 -80 100 80 100 {}
L 4 -80 -60 -80 100 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTP dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTN dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=S1 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=S2 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=MD dir=out}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VCMFB dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VBT dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VG dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VDD dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
T {OUTP} 75 -46 0 1 0.2 0.2 {}
T {OUTN} 75 -26 0 1 0.2 0.2 {}
T {S1} 75 -6 0 1 0.2 0.2 {}
T {S2} 75 14 0 1 0.2 0.2 {}
T {MD} 75 34 0 1 0.2 0.2 {}
T {VCMFB} -75 -46 0 0 0.2 0.2 {}
T {VBT} -75 -26 0 0 0.2 0.2 {}
T {VG} -75 -6 0 0 0.2 0.2 {}
T {VDD} -75 14 0 0 0.2 0.2 {}
T {VSS} -75 34 0 0 0.2 0.2 {}
T {@symname} -80 -90 0 0 0.3 0.3 {}
T {@name} -80 105 0 0 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=PD dir=in}
T {PD} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=PD_B dir=in}
T {PD_B} 75 74 0 1 0.2 0.2 {}
