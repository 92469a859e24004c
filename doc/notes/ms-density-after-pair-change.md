# Replica 35 mV off centre after the pair was widened

M1/M2 went from 120u to 240u for more gm per current, while MS stayed at 24u with its own
current. MS then ran at twice the pair's current density, so RS sat 42 mV below V_S and the
replica channel 35 mV below the array's. At slow_cold the gain of code 0 fell to -2.2 dB and
its HD3 to -41 dBc, because the array's triode devices lost a third of their overdrive.

Fix: MS was first widened to 45u, which brought the gain of code 0 at slow_cold back to
-0.9 dB and its HD3 to -54 dBc. It is now 4 of M1's 32 fingers, fed by a copy of an eighth of
a load and sunk by MSN, 4 of a tail's 32 fingers, so its density follows the pair's at every
corner.
