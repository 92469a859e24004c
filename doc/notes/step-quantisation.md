# Step 0 to 3 dB too large at fast_hot

With whole units (4, 8, 14, 24, 45 on at codes 0 to 4) the first step read 3.34 dB at tt and
3.56 dB at fast_hot against 3.4 dB.

Fix: half units (two units in series) in groups T1 to T4, giving 4, 7.5, 13, 23.5 and 45,
and load segments 1 um shorter than the unit to centre the tt gains. All steps now lie
within 2.69 to 3.22 dB at the three corners (ac bench).
