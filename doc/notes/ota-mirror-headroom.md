# Replica OTA mirror without headroom

The first replica_ota used a PMOS mirror of W/L = 2 at 20 uA a side. Its diode needed about
1.1 V of VSG, so MIR sat at 0.36 V, the input device on that side went into triode and the
loop stalled with TA 0.3 V above TB at tt (operating point of the whole amplifier).

Fix: a wider and longer mirror (now w=32u l=4u), which leaves MIR near 0.65 V at tt.
