# Replica 35 mV off centre after the pair was widened

M1/M2 went from 120u to 240u for more gm per current, while MS stayed at 24u with its own
current. MS then ran at twice the pair's current density, so RS sat 42 mV below V_S and the
replica channel 35 mV below the array's. At slow_cold the gain of code 0 fell to -2.2 dB and
its HD3 to -41 dBc, because the array's triode devices lost a third of their overdrive.

Fix: MS is sized to the pair's density. The gain of code 0 at slow_cold came back to -0.9 dB
and its HD3 to -54 dBc.
