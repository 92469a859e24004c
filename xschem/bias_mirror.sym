v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 230 {}
L 4 -80 230 80 230 {}
L 4 -80 -70 -80 230 {}
L 4 -100 -50 -80 -50 {}
L 4 80 -50 100 -50 {}
L 4 80 -30 100 -30 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
L 4 80 50 100 50 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=IREF dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=VBN dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=VBP dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=ITA dir=out}
B 5 97.5 7.5 102.5 12.5 {name=ITB dir=out}
B 5 97.5 47.5 102.5 52.5 {name=ITX dir=out}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VDD dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=VSS dir=inout}
T {IREF} -75 -56 0 0 0.2 0.2 {}
T {VBN} 75 -56 0 1 0.2 0.2 {}
T {VBP} 75 -36 0 1 0.2 0.2 {}
T {ITA} 75 -16 0 1 0.2 0.2 {}
T {ITB} 75 4 0 1 0.2 0.2 {}
T {ITX} 75 44 0 1 0.2 0.2 {}
T {VDD} -75 -16 0 0 0.2 0.2 {}
T {VSS} -75 4 0 0 0.2 0.2 {}
T {@symname} -80 -100 0 0 0.3 0.3 {}
T {@name} -80 235 0 0 0.2 0.2 {}
L 4 80 70 100 70 {}
B 5 97.5 67.5 102.5 72.5 {name=PD dir=in}
T {PD} 75 64 0 1 0.2 0.2 {}
L 4 80 90 100 90 {}
B 5 97.5 87.5 102.5 92.5 {name=PD_B dir=in}
T {PD_B} 75 84 0 1 0.2 0.2 {}
L 4 80 110 100 110 {}
B 5 97.5 107.5 102.5 112.5 {name=RUN dir=out}
T {RUN} 75 104 0 1 0.2 0.2 {}
L 4 80 130 100 130 {}
B 5 97.5 127.5 102.5 132.5 {name=RUN_B dir=out}
T {RUN_B} 75 124 0 1 0.2 0.2 {}
L 4 80 150 100 150 {}
B 5 97.5 147.5 102.5 152.5 {name=JOIN dir=out}
T {JOIN} 75 144 0 1 0.2 0.2 {}
L 4 80 170 100 170 {}
B 5 97.5 167.5 102.5 172.5 {name=JOIN_B dir=out}
T {JOIN_B} 75 164 0 1 0.2 0.2 {}
L 4 80 190 100 190 {}
B 5 97.5 187.5 102.5 192.5 {name=SLEEP dir=out}
T {SLEEP} 75 184 0 1 0.2 0.2 {}
L 4 80 210 100 210 {}
B 5 97.5 207.5 102.5 212.5 {name=SLEEP_B dir=out}
T {SLEEP_B} 75 204 0 1 0.2 0.2 {}
