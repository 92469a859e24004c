# Gate-bias switch with its well on VDD

The first gate-bias switch XMGS had its n-well on VDD. At slow_cold_high (ss, 1.32 V,
-40 C) VG sits at 0.72 V, so the body effect left the PMOS barely on with its gate at VSS.
The pair's gates then had almost no DC path, and the operating point failed in the wakeup
bench (gmin stepping, source stepping and the transient operating point all stopped,
singular matrix).

Fix: the well is on GB, the gate side, so the switch sees no body effect. When off, its well
junction leaks from GB to the substrate only, never into VG.

At 2 um the switch still left the operating point of the hd3 bench unsolved at ff_cold_wcs,
code 4, under KLU (dynamic and true gmin stepping and source stepping all failed; the same
deck converged with a resistor in the switch's place). At 8 um it converges.
