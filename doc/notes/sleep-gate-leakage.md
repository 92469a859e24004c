# Where the held nodes leak asleep, and the pair's channels let float

The wake after a long power-down depends on the charge that the held nodes lose: the pair's
gates GP and GN on their 8 pF, VCTRL and VCX. VG is not held; it falls to VSS with the bias.
`benches/sleepleak.sp` holds each held node at its working value with EN low and prints the
current that it loses (positive: the node droops; negative: it rises). It solves the operating
point with EN high, then puts a source at each node's value through 1 Ohm and drops EN. No row
reads it.

## Before: the channels at VSS

`signoff sim signoff/liavga.toml sleepleak -j 7`, code 4, `vga_core` extracted and the other
cells from their schematics, on the design at 13dd72b (outputs pulled to VSS, tails' drains on
S1 and S2), in nA:

| corner | GP, GN | VCTRL | VCX |
|---|---|---|---|
| tt | 1.65 | 2.95 | 0.047 |
| slow_cold | 0.55 | 0.72 | 0.005 |
| slow_cold_high | 0.57 | 0.76 | 0.010 |
| fast_hot | 4.43 | 20.1 | -3.95 |
| fast_hot_low | 4.24 | 19.2 | -4.25 |
| ff_cold_wcs | 5.02 | 6.42 | 0.175 |
| ss_hot_bcs | 0.27 | 1.60 | -0.344 |

S1, S2 and the outputs sat at VSS under gates at 0.6 to 0.72 V, so the pair's channels were
inverted and its oxide passed the gates' charge to them: at slow_cold ngspice's `show` gave
17 pA of gate current in each of the 32 fingers of a side, 0.55 nA in all. VCTRL lost its
charge the same way through the triode switches, whose channels sit at S1 and S2. The wake
bench's 0.5 ms sleep (`wakeup`, sequence 3, code 4) read 24.5 us at tt, 15.25 us at fast_hot,
and no settled wake within 30 us at ff_cold_wcs (with either gmin below) and at slow_cold
(with 1e-12 S).

## gmin

The main configuration sets gmin to 1e-10 S for the decoder's latches in the supply ramps.
ngspice puts it across every junction, and the held nodes' floating neighbours are held to VSS
through it: at slow_cold the bench read 3.34 nA from each gate with it and 0.546 nA, the
pair's own gate current, with ngspice's default of 1e-12 S. In the wake bench at ff_cold_wcs,
with the tails' sources opened (the first trial below), the gates drooped 312 mV/ms with
1e-10 S and rose 1.6 mV/ms with 1e-12 S. The wake and leakage decks, which have no supply ramp, now take
1e-12 S, so that what they read is the devices' own leakage. Every wake row ran to its end at
every corner with it.

## The channels let float, and why it is not in the design yet

Asleep, the tails' drains left S1 and S2 through two NMOS switches of 100/0.13 um that PD_B
opened, and the outputs' pull-downs went. With nothing left to hold them, S1, S2 and the
outputs floated up towards the gates. The same bench on that design (da3196e):

| corner | GP, GN | VCTRL | VCX |
|---|---|---|---|
| tt | 0.49 | 1.15 | 0.047 |
| slow_cold | 0.000 | 0.036 | 0.005 |
| slow_cold_high | -0.001 | 0.037 | 0.010 |
| fast_hot | 3.24 | 17.1 | -3.95 |
| fast_hot_low | 3.23 | 16.8 | -4.25 |
| ff_cold_wcs | 0.000 | 0.31 | 0.175 |
| ss_hot_bcs | -0.22 | 0.090 | -0.344 |

In the wake bench (`signoff sim signoff/liavga.toml wakeup -j 8`) the 0.5 ms sleep then read
2.75 to 14.75 us over the seven corners against a limit of 20 us, and every wake row was met,
the 50 us sleep at ff_cold_wcs too. At 125 C the tails' off current still pulled the floating
channels down (to about 0.03 V at fast_hot in the bench above), so the gates drooped there
about 0.17 V/ms and VCTRL about 0.48 V/ms.

The clean-clone CI run of da3196e failed on three items that the wake benches do not run:

- `hd3_12db` at ff_cold_wcs: the operating point failed in every method, the transient one
  too.
- `startup_enable_late` at slow_cold_high: timestep too small at EN's edge, 50 us in.
- `gain_12db_mismatch`, sample 17 at slow_cold: the operating point at code 4 came only
  through source stepping and gave 10.91 dB against 12.31 dB for the same sample before.

The switches add the nodes D3 and D4 and move every operating point by a few millivolts, and
this circuit's operating points and latch edges have given way before to changes that
small (`decoder-latch-timestep.md`, `operating-point-iterations.md`). The change was taken out
again (the design is as at 13dd72b). The wake and leakage benches keep ngspice's own gmin, the
0.5 ms sleep (sequence 3, which no row reads yet) and the new figures.

## What was tried on the way

- Both tails' sources opened by one switch of 100/0.13 um, the outputs released (a trial edit
  of the built netlist): the gates' loss fell to 0.087 nA at tt and 0.91 nA at fast_hot,
  better than with the drain switches, but the wake bench's operating point at ff_cold_wcs
  did not converge. With a switch of 50/0.13 um in each tail's source it converged, but the
  switch's drop sits in the tails' Vgs and not in that of MSN, which copies them for the
  replica, and `replica_midpoint` read 5.96 mV at fast_hot_low against its limit of 5 mV
  (`signoff sim signoff/liavga.toml replica --samples 0`).
- Drain switches of 200/0.13 um: the drop fell from 1.1 to 4.5 mV to 0.6 to 2.3 mV, but
  asleep they leak twice as much (gates 0.96 nA at tt), and at slow_cold, code 0, the
  operating point came out in another state, with the gain 1.97 dB low before the first sleep,
  so four wake rows gave no value there. The 100 um switches cost `gain_0db` 0.04 dB at
  ss_hot_bcs (-0.320 dB against -0.281 dB), through the tails' Vds.
- A PMOS of 2/0.13 um from VDD to each output, to lift the floating outputs by its own off
  current: S1 rose from 0.134 to 0.139 V at tt, because the switches' off current is larger.
