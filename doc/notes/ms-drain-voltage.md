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

Open: a diode cannot hold its drain at VOCM, since at fast_hot the gate would have to sit
below the drain. Making V_S follow VOCM - VGS in part (a follower of M1's type from VOCM
feeding X) shrank the error by about a quarter in a trial, and the output common-mode error
went to 12.9 mV at slow_cold_high and -8.6 mV at fast_hot_low. Listed with replica_centring.

Third attempt: with MS fed by a copy of an eighth of a load, feed and sink agree within
1.5 uA, so RX carries ITX alone. The midpoint reads +0.1 mV at slow_cold but still -10.6 mV
at fast_hot and -8.9 mV at fast_hot_low, and RS -8.0 and -7.8 mV there (replica bench,
schematic, the run over the five corners and two crossings). The remainder is the drain
voltage term above. Shifting MS's drain 0.15 V up in a trial deck at fast_hot moved the gain
of code 4 by +0.11 dB only, so the gain rows do not depend on closing it.
