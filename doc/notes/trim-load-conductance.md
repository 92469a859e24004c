# Trim loads shunting R_L at the hot low-supply corner

At fast_hot_low each output sees VDD - VOCM = 0.43 V across its loads, so the short trim loads
(L = 0.5 um, a fifth of the load current) came close to the edge of saturation. Their output
conductance, with the fixed load's, was 0.22 times a segment's conductance against 0.12 at
fast_hot, which lowered every code by about 0.3 dB at 1.08 V (probe of the operating point
and `ac`, schematic).

Fix: trim loads at L = 0.75 um (24 um, 8 fingers). Code 4 at fast_hot_low rose from 11.10 to
11.25 dB. L = 1 um gave 11.28 dB but took pm_cmfb down to 47 degrees at slow_cold, because the
trim gates load the CMFB output.
