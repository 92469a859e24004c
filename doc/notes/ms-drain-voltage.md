# RS off V_S from the drain voltage of MS

Sinking MS's current with a copy of the tails (MSN) put MS at the pair's current density
within about 1 %, but RS still read 3.8 mV above V_S at slow_cold and 7.2 mV below at
fast_hot (replica bench), against 3 mV.

The cause is drain voltage, not density. MS is a diode, so its Vds is its VGS (0.25 V at
fast_hot, 0.44 V at slow_cold), while M1 sees VOCM - V_S (about 0.35 V). A copy of MS given
M1's Vds carries a current that accounts for -3.6 mV at slow_cold and +8.1 mV at fast_hot of
VGS difference, which is the whole error. The PMOS feed of MS adds to it, because its Vsd
differs from the loads' by the same VG - VOCM. Both terms grow with VG - VOCM, and the
replica midpoint, which sits on RS, follows: -11.0 mV at fast_hot to +7.7 mV at slow_cold.

A diode cannot hold its drain at VOCM, since at fast_hot the gate would have to sit below
the drain. Making V_S follow VOCM - VGS in part (a follower of M1's type from VOCM feeding X)
shrank the error by about a quarter in a trial, and the output common-mode error went to
12.9 mV at slow_cold_high and -8.6 mV at fast_hot_low.

Third attempt: with MS fed by a copy of an eighth of a load, feed and sink agree within
1.5 uA, so RX carries ITX alone. The midpoint reads +0.1 mV at slow_cold but still -10.6 mV
at fast_hot and -8.9 mV at fast_hot_low, and RS -8.0 and -7.8 mV there (replica bench,
schematic, the run over the five corners and two crossings). The remainder is the drain
voltage term above. Shifting MS's drain 0.15 V up in a trial deck at fast_hot moved the gain
of code 4 by +0.11 dB only, so the gain rows do not depend on closing it.

## Fix

MS is no longer a diode. Its drain MD is fed by MPF and MPFT as before, and a small OTA
(`ms_ota`) compares MD with VOCM and drives VG, so MS sits at M1's drain voltage and current
density and VG is whatever gate voltage that takes. MS is the loop's second stage, and a
5.4 pF MIM across it (VG to MD) is the Miller capacitor.

A five-transistor OTA did not work here. At fast_hot VG is 0.49 V while the OTA's tail node
sits near 0.4 V, so the output device had about 0.1 V of Vds, and the loop gain fell to 26 dB
at the hot 1.08 V corners, leaving MD 27 to 65 mV off. `ms_ota` is a symmetrical OTA: the
input pair works into PMOS diodes, and mirrors on both rails drive VG, so the output swings
down to about 0.45 V with no input device under it. Its inputs are 2u/4u on a 10 uA tail, a
low gm that puts the crossover near 1 MHz under the mirror poles. The OTA's tail also has to
absorb what the gm servo's XPX and XNX leave on VG. A 2.5 uA tail could not, and VG ran up to
0.75 V with MD at 0.44 V.

With the loop closed, MD sits -0.6 to +10.2 mV from VOCM, RS -0.53 to +1.22 mV from V_S and
the replica midpoint -4.28 to +1.98 mV (`signoff sim signoff/liavga.toml replica` and `drain`
at the seven corners, extracted core). The loop's phase margin is 62 to 76 degrees, held by
row pm_drain. The replica's centring limits are rows of the configuration now
(replica_midpoint, replica_rs).

