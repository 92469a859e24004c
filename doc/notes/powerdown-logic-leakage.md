# Leakage of the sequencing logic

The gate that makes SLEEP from PD_B and JOIN, its buffers and the JOIN delay added 0.13 uA
to the sleep current at fast_hot (1.88 against 1.75 uA, powerdown bench). An inverter
always has one device off with VDD across it, and the first draft sized the buffers like the
kit's drive-2 cells (4 um PMOS) and kept the delay's first inverter at L = 0.5 um, where the
kit's NMOS leaks some 30 nA per um at 125 C (`powerdown-leakage.md`).

Fix: the buffers are 1 um PMOS and 0.5 um NMOS, which still switch a few hundred fF of
switch gates in a few ns, and the NMOS of the first inverter in both delays is 0.13 um long.
The sleep current at fast_hot came back to 1.76 uA.
