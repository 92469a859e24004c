# Replica split near 2 % of the drop

The replica OTA's static error sets R_U. With the drop doubled to about 0.22 V (two replica
units at 5 uA each), TA - TB still read 4.6 mV at slow_cold and -4.4 mV at fast_hot (1.95 %
and -2.22 % of the drop, replica bench), against 1.5 %.

The error is the OTA's systematic offset, the gap between VCTRL and the mirror node over the
OTA's gain. The gap runs from +0.19 V at slow_cold to -0.31 V at fast_hot, because the mirror
node follows VDD and the PMOS threshold while VCTRL follows the triode's threshold. The gain
on that gap, taken between slow_cold and fast_hot, stayed near 50 for every input we tried
(8u/8u to 64u/8u, 8u/12u and 16u/16u, tails of 2.5 to 40 uA), since the sg13_lv_nmos inputs
lose about as much gds as gm when they are made longer or run weaker. Degenerating the mirror with one rppd segment did not
help either.

Fix, partial: 8u/12u inputs at about 5 uA, a 5u/4u mirror that puts the mirror node mid-way in
the VCTRL range, and the lift halved so the inputs keep their Vds at 1.08 V. The drop cannot
grow further, because the replica triode is already close to pinch-off at its drain at
slow_cold (Vds 83 mV, Vgs - Vt 117 mV at its source). Reaching 1.5 % needs an OTA gain near 100.
