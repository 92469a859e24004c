# Where the held nodes leak asleep

The wake after a long power-down depends on how much charge the held nodes lose, so a bench
of its own, `benches/sleepleak.sp`, holds each of them at its working value with EN low and
prints the current that it loses (positive: the node droops; negative: it rises). It solves
the operating point with EN high, then puts a source at each node's value through 1 Ohm and
drops EN. No row reads it yet.

`signoff sim signoff/liavga.toml sleepleak -j 8`, code 4, `vga_core` extracted and the other
cells from their schematics, on the design as built (outputs pulled to VSS, tails' sources
on VSS), in nA:

| corner | VG | GP, GN | VCTRL | VCX |
|---|---|---|---|---|
| tt | 0.70 | 1.65 | 2.95 | 0.047 |
| slow_cold | 0.12 | 0.55 | 0.72 | 0.005 |
| slow_cold_high | 0.12 | 0.57 | 0.76 | 0.010 |
| fast_hot | -4.17 | 4.64 | 20.1 | -3.95 |
| fast_hot_low | -3.74 | 4.44 | 19.2 | -4.25 |
| ff_cold_wcs | 1.77 | 5.02 | 5.80 | 0.175 |
| ss_hot_bcs | -1.09 | 0.49 | 1.60 | -0.344 |

The gates' 1.65 nA at tt, against the 0.22 V/ms that the wake bench showed, puts about
7.5 pF on each gate. VCTRL loses the
most, through the gates of the triode switches, whose channels sit at S1 and S2, at VSS.

## A first trial: the pair's channels let float

The same bench on a trial edit of the built `vga_sources` netlist (not committed): both
tails' sources joined and opened by one NMOS of 100/0.13 um driven by PD_B, and the
outputs' pull-downs XMOP and XMON removed.

| corner | VG | GP, GN | VCTRL | VCX | S1 and the outputs float to |
|---|---|---|---|---|---|
| tt | 0.66 | 0.087 | 0.45 | 0.047 | 0.26 V |
| slow_cold | 0.11 | 0.000 | 0.035 | 0.005 | |
| slow_cold_high | 0.12 | -0.001 | 0.037 | 0.010 | |
| fast_hot | -4.42 | 1.16 | 11.3 | -3.95 | 0.13 V |
| fast_hot_low | -4.01 | 1.55 | 12.4 | -4.25 | |
| ff_cold_wcs | 1.71 | -0.005 | 0.25 | 0.175 | 0.65 V (S1), 0.86 V (outputs) |
| ss_hot_bcs | -1.13 | -0.005 | 0.087 | -0.345 | |

The gates' loss falls 19 times at tt and to nothing at the cold corners, but at fast_hot the
sources and drains float only to 0.13 V, so the pair's channels are still inverted and the
gates lose 1.2 nA. Something at 125 C pulls S1, S2 and the outputs down harder than the
loads' leakage lifts them, so letting them float is not enough there: they need holding near
the gates' level. VG and VCX do not move with this edit; their losses go through the other
devices with VG or VCX on their gates (MS in `vga_core`, MTC in `cmfb_amp`, MLS in
`vga_sources`, and MA, NXC, NCC and PX in `gm_servo`), whose channels this edit leaves as
they were.

At fast_hot, on the same trial netlist, ngspice's `show ... : ids` gave 179 nA in each tail
and 357 nA in the source switch, each with its gate at VSS, against 78 nA from each PMOS
load M5 and M6 with its gate at VDD. The tails' and the switch's off current at 125 C thus
outweighs the loads', and the pair's sources and drains settle low. A sleep state that keeps
the pair's oxide free of field at 125 C needs either less off current below the pair than
above it, or the channels held near the gates' level by something that does not draw on the
held charge.

A larger switch (200/0.5 um in place of 100/0.13 um, same trial) made it worse. Its off
current was 7.2 nA at tt and 392 nA at fast_hot, against 0.23 and 78 nA from each load, and
S1 and the outputs settled at 7 mV at tt and 4 mV at fast_hot. How high the channels float
depends on a ratio of off currents that moves with every size and corner, which points to an
active hold.
