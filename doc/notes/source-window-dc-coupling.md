# V_S window not held with DC-coupled inputs

With the gates at the 0.85 V input common mode, V_S = 0.85 V - V_GS1 spanned 0.236 V at
slow_cold to 0.41 V at fast_hot for w=40u l=0.13u (operating points of the pair alone),
against the 0.22 to 0.38 V window. The offset budget asks for 20 um^2 or more at
L of about 0.2 um, which raises V_S further (0.43 V at tt).

Fix: the AC-coupling fallback of the plan. Each gate is coupled through an 8 pF MIM and
biased from VG through 500 kohm of rhigh. VG is made by MS, a diode-connected fifth of M1,
whose source RS is held near 0.3 V by rppd and the bias currents, so V_S = RS at every
corner. The high-pass corner is about 40 kHz, which also blocks mixer offset. MS no longer
sees the signal, so the rectification of the plan's MS is gone.
