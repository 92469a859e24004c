# Replica loop phase margin lost with wider OTA inputs

With 32u/2u inputs at 20 uA a side and 4 pF on VCTRL, the replica loop had 2 degrees of phase
margin at slow_cold, code 0 (replica bench). Crossover moved to 6.8 MHz because the replica
now moves TA twice as far for a step of VCTRL, and the input gates and the 32u/4u mirror put
two poles near 5 MHz, at TA and at the mirror node.

Fix: the tail is half a unit (about 5 uA), the inputs are 8u/12u and the mirror 5u/4u, so gm and
both pole capacitances fall, and VCTRL has 8 pF. Phase margin is now 69 degrees or more at
every corner and code.
