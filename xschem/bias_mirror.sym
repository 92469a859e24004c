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
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 -100 -20 -80 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IREF dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=VBN dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=VBP dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VCMFB dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=ITA dir=out}
B 5 97.5 17.5 102.5 22.5 {name=ITB dir=out}
B 5 97.5 37.5 102.5 42.5 {name=IMS dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
T {IREF} -75 -46 0 0 0.2 0.2 {}
T {VBN} 75 -46 0 1 0.2 0.2 {}
T {VBP} 75 -26 0 1 0.2 0.2 {}
T {VCMFB} -75 -26 0 0 0.2 0.2 {}
T {ITA} 75 -6 0 1 0.2 0.2 {}
T {ITB} 75 14 0 1 0.2 0.2 {}
T {IMS} 75 34 0 1 0.2 0.2 {}
T {VDD} -75 -6 0 0 0.2 0.2 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
T {@symname} -80 -90 0 0 0.3 0.3 {}
T {@name} -80 65 0 0 0.2 0.2 {}
