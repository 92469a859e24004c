# MS fed from the fixed reference while its sink followed the tails

After the gm servo took over the tail bias, MS still drew its current from the fixed PMOS
reference (38 uA on VBP plus a trim share on VCMFB), while its new sink MSN copies a tail
(22 uA at tt). The 21 uA difference ran through RX and lowered the replica midpoint to
-96 mV from V_S at tt (probe of the operating point, schematic).

Fix: MS is fed by a copy of one eighth of a load inside `vga_sources` (MPF on VBPT and MPFT on
VCMFB), so feed and sink both follow the tails and RX carries ITX alone. The feed now exceeds
the sink by 1.5 uA at most (tt to fast_hot_low), and the midpoint reads -10 mV at fast_hot
and within 3 mV at the cold corners (replica bench). The bias mirror lost its MS branch and
its VCMFB input.
