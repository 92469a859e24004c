# Output common mode 17 mV high at fast_hot

The CMFB tail is a copy of the main tails on VBT, so the trim share follows the tail current.
Its drain sat at the CMFB pair's source, about 0.49 V, against 0.29 V for the main tails, and
channel-length modulation gave it 10 % more current than its ratio. The CMFB amplifier then
had to unbalance by 5 uA, which is 17 mV at its input.

Fix: a cascode of four M1 fingers on VG holds the CMFB tail at the tails' Vds. The output
common mode is within 6.5 mV of VOCM at the five corners. Longer trim loads were tried first and
cost 20 degrees of CMFB phase margin without moving the error.
