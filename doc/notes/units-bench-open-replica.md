# Units bench stalled at slow_cold with the replica open

The units bench took over five minutes at slow_cold and slow_cold_high, against about one at
tt, and its log filled with "singular matrix: check node xservo.topa" and gmin stepping.

The cause: the VCTRL sweep starts at 0.3 V, where the replica triodes are off at ss and
-40 C, so the ideal 10 uA source into TA had no path; the code copies' TA and RS, and the
segment copy's TA, were islands for the same reason.

Fix: the sources into TA and TB give out near VDD as the PMOS mirror does (a tanh of the
headroom, exact at the balance point, where TA equals TB), the copies' TA, TB and RS sit at
VSS, and the segment copy's replica is held on from VDD. The sweep steps were widened
(0.05 V, then 2 mV about the crossing). The tt figure moved from 0.360 % to 0.359 %.
