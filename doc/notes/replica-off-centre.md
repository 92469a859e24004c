# Replica unit 6 mV off centre

RX, which drops dV/2 between RS and X, was a single 1.1 kohm rppd. Its value missed
dV/2 = I_R R_REF / 2, and the replica's channel midpoint sat 5.9 mV above the mean of S1
and S2 at tt (replica bench).

Fix: RX is twelve unit segments in parallel (R_REF / 9 with I_MS = 4.5 I_R), so the ratio
follows the unit. The midpoint now reads within 2 mV at tt.

Later: RX is four segments in parallel fed by a fixed 30 uA (ITX), and MS's current goes to
a copy of the tails instead of through RX. The remaining offset comes from MS's drain
voltage (note "RS off V_S from the drain voltage of MS").
