# Power-down current from long-channel NMOS

With every bias line at a rail, the first power-down estimate assumed that a device with
Vgs = 0 draws nothing that matters. That holds for short devices only. The kit's
sg13_lv_nmos has a strong reverse short-channel effect, so its threshold falls with L, and
a device with Vgs = 0 and 0.6 V across it leaks (op of a 1 um wide device, kit models):

| L | 0.13 um | 0.5 um | 1.25 um | 4 um |
|---|---|---|---|---|
| tt, 27 C | 16 pA | 169 pA | 200 pA | 141 pA |
| ff, 125 C | 4.3 nA | 32 nA | 27 nA | 13 nA |

The tails and mirrors of liavga are 1.25 um long, so a single tail left with its drain up
(the CMFB tail, 25.6 um, or MLC in the load reference, 12.8 um) draws 0.35 to 0.7 uA at
fast_hot, and the pair's tails (410 um) would draw 11 uA. PMOS leaks far less at long L
(0.3 nA per um at 4 um, ff, 125 C).

## Fix

- The outputs are pulled to VSS in power-down, so the pair empties S1 and S2 and the tails
  see no Vds. Pulling them to VDD instead would have put 0.35 V across the tails.
- Every long NMOS sink whose drain a held node or a pull-up keeps high has a short switch
  in series: the CMFB tail (MTS), the OTAs' tails, XNX and XNC in the gm servo, and MLC
  (MLW, under the cascode MLS). The gm servo's comparison branches share one switched top
  (XPT), whose drop cancels in the comparison.
- The first place for MLC's switch was its source. Its 300 ohm there cut MLC's current by
  about 4 %, the fixed loads followed, and the output common mode moved from +0.3 to
  -14.3 mV at tt (startup bench). Above the cascode MLS, as a PMOS, the switch did not
  conduct at slow_cold, where VBPT sits 0.6 V below VDD, and the outputs fell to VSS. Under
  the cascode, between MLS and MLC, its drop leaves MLC's current alone.

With these, the power-down current reads 0.011 uA at tt and 1.56 uA at fast_hot before
the servo OTA's tail got its switch (powerdown bench, schematic).
