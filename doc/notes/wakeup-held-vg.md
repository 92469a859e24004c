# VG held across power-down, tried and dropped

The first power-down held VG on ms_ota's Miller capacitor with MD clamped to the VOCM pin,
so the pair's gates, tied to VG through 1 Mohm, kept their bias. W4 of the review showed
that the pin then reaches the held node. Every scheme that kept VG held without the pin
failed at an edge of EN, with the gates taking the error in through 1 Mohm (wakeup bench,
code 4, node records):

1. MD left floating with VG as the Miller capacitor's far plate, a 5 pF capacitor from VG
   to VSS, MS's feed steered into RS until RUN: the switches that open at power-down
   pushed MD up 70 mV and VG 40 mV at slow_cold, and VG stayed there while asleep.
2. The far plate switched off MD while asleep and held with 5 pF on VG, MD clamped to VOCM:
   between the bias returning and the drain loop's release, the gm servo's step pair, which
   matches only to about 1.3 % of its 10 uA, drove VG at 26 mV/us at slow_cold_high.
3. MS opened at its source, with its drain left on MD: a source switch wide enough to keep
   the replica centred (40 um) leaks some 100 nA at 125 C with RS at VSS, which would drain
   a held MD and VG in microseconds.

Fix: VG is no longer held. The drain loop runs whenever the bias is on and rebuilds VG
within about 1 us of EN rising, MS's drain switch and MD's clamp to VOCM are gone, and the
pair's gate bias is cut from VG while asleep by a PMOS switch (XMGS in ms_ota) between VG and
GB, the far end of the 1 Mohm resistors, which closes on JOIN once the loops have settled.
The gates keep their own charge on the coupling capacitors, and nothing joined to a pin
reaches them while asleep.
