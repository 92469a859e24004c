# gm servo phase margin of 23 degrees when cold

With 4 tail fingers in the diode MD, the VBT node (about 5 pF of tail gates) had its pole near
5 MHz, under the 12.7 MHz crossover set by the 4 pF inside the servo OTA. The `servo` bench
gave 23 degrees at slow_cold and 49 at tt.

Fix: MD has 8 tail fingers, which doubles its gm, and an 8 pF MIM from VCX to VDD sets the
crossover at 1.3 to 6.4 MHz. The phase margin is 65 to 114 degrees over the five corners.
