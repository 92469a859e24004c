# Tail output resistance in parallel with the degeneration

The tails have an output resistance of only 7 to 15 kohm at Vds = 0.3 V (250 uA; longer L
did not help much at this Vds). At code 0 the degeneration half is about 4 kohm, so the
tails carry part of the signal current: one unit alone gave -4.3 dB at tt where the gain
law predicts about -14 dB.

No full fix: the unit counts are fitted from the tt AC run with the tails in place, and the
corners move the code-0 gain by about 0.6 dB either way (ac bench, all three corners).
