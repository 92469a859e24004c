# Pair output conductance at L = 0.13 um

M1 at w=60u l=0.13u had gds of 0.39 mS, so gds R_L was about 1.7. The source followed the
gate by only 69 % and the tt AC run gave 1.9 to 9.3 dB over the five codes, a span of 7.4 dB
instead of 12 dB. No unit count can repair a span that short.

Fix: M1 and M2 at w=120u l=0.5u (gm/gds about 19). The transistor term
(1 + gds R_L)/gm is still about 40 % of the code-4 denominator, which is why gain at code 4
moves with the corner; a constant-gm bias for the tails is the planned remedy.
