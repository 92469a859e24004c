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
L 4 80 -60 80 120 {}
L 4 -80 120 80 120 {}
L 4 -80 -60 -80 120 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -40 100 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INN dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=OUT dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBN dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=VDD dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
T {INP} -75 -46 0 0 0.2 0.2 {}
T {INN} -75 -26 0 0 0.2 0.2 {}
T {OUT} 75 -46 0 1 0.2 0.2 {}
T {VBN} -75 -6 0 0 0.2 0.2 {}
T {VDD} -75 14 0 0 0.2 0.2 {}
T {VSS} -75 34 0 0 0.2 0.2 {}
T {@symname} -80 -90 0 0 0.3 0.3 {}
T {@name} -80 125 0 0 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=RUN dir=in}
T {RUN} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=RUN_B dir=in}
T {RUN_B} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=PD_B dir=in}
T {PD_B} 75 94 0 1 0.2 0.2 {}
