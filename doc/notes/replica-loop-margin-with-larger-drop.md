# Replica loop margin after the drop was raised

Raising the replica branches from 10 to 15 uA took the drop to about 0.35 V and the split to
1.4 % at slow_cold, but the loop gain rose with it and the crossover moved to 1.15 MHz. The
phase margin fell to 25 degrees at slow_cold (replica bench, code 0), and growing VCTRL's
capacitor from 10 to 14 pF alone brought it back only to 45 degrees.

Fix: the OTA tail halved to a quarter unit, which halves the crossover without moving the
pole at TA, and the mirror made 10u/8u so that its mismatch no longer dominates the split.
The margin reads 54 degrees at slow_cold and 55 at slow_cold_high, code 0 (replica bench).
