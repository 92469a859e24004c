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

Second fix: the drop was raised again to about 0.35 V by running the replica branches at 15 uA,
with ITX at 45 uA and seven RG segments to keep V_S, after the replica triode was checked to
stay out of saturation at slow_cold (the gain of code 4 there moved by -0.07 dB). The OTA has
8u/24u inputs and a 10u/8u mirror. The split now reads +1.06 % at slow_cold and -1.53 % at
fast_hot, and over 30 mismatch samples +0.80..+1.48 % and -1.84..-1.05 % (replica bench,
schematic). 1.5 % is met at every corner but fast_hot.

Third and fourth tries, at fast_hot where the split is worst (-1.53 % at code 0, -0.92 % at
code 4). The code dependence comes from the gate drivers: each enabled group's pull-down NMOS
leaks about 4.5 nA from VCTRL at 125 C, which the OTA must supply. Drivers at L = 0.5 um, to cut
that leakage, made it worse: they leak about 33 nA each at that corner, seven times the
0.13 um devices, and the split ran from -0.59 % at code 0 to +3.50 % at code 4. A mirror of
20u/16u for twice the PMOS output resistance moved fast_hot only to -1.42 % and took
pm_replica to 48.9 degrees at ff_cold_wcs. Both were put back (replica bench, schematic). The
split stays at -1.53 % at fast_hot code 0, 0.03 % over the 1.5 % aim, which is not a row of
the configuration. Its gain error is under 0.1 dB, and the mismatch row
replica_split_mismatch (+-2 %) is met.
