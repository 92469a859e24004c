# Replica loop phase margin 42 degrees at slow_cold

With 2 pF on VCTRL the replica loop crossed over at 14.8 MHz at slow_cold, code 0, where
the triode overdrive is lowest and the loop gain highest. The pole at TA (the lift and
replica resistance against the OTA input capacitance) left 42 degrees.

Fix: 4 pF on VCTRL. The replica bench reads 51 degrees at slow_cold code 0.

Later: the OTA was resized and VCTRL now has 8 pF (note "Replica loop phase margin lost with
wider OTA inputs").
