# Output common mode 39 mV high at fast_hot

The function bench missed every code at fast_hot because the output common mode sat
39 mV above VOCM (15 mV at tt). MB1, which feeds the PMOS reference diode, had its drain
at VBP, about 0.4 V above the Vds of MB0 and the tails. Its current rose with the supply,
the fixed loads outgrew the tails, and the trim loads ran out of range.

Fix: MB1 is cascoded by MBC, whose gate is the stacked reference diode, so MB1 sees the
Vds of MB0. The PMOS devices use l=2u, and the loads are 19 fixed and 6 trim units.
The common-mode error at the end of the startup bench is now 1.7 to 3.7 mV at the three
corners.
