# gm servo drifting 8 % with the supply

The first servo took its step current from a PMOS copy of the reference and its comparison
current I_c from an NMOS sink whose drain sat one resistor drop below VDD. From 1.08 to 1.32 V
at slow_cold, I_c rose 8 % and gm of the pair with it (4.64 to 5.02 mS, `probe` scratch bench,
schematic).

Fix: both currents of the ratio come from NMOS sinks on VBN, each behind a cascode on VG at the
same density, so they see equal Vds and none of the supply. gm times the segment resistance now
moves 1 % between the two supplies.
