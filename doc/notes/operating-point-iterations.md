# Operating point under KLU at the limit of its iterations

With the sequencing logic and the switch that cuts the pair's gates from VG, the operating
point failed in two decks that use KLU: hd3 at ff_cold_wcs, code 4, and wakeup's pulse
sequence at slow_cold_high, code 4, with the planted fault `bias_off_with_en.patch`, whose
netlist has the same operating point as the design's. Dynamic and true gmin stepping and
source stepping each gave up, and ngspice's transient operating point stopped with timestep
too small. The same decks converged on the default solver, and hd3 did with a resistor in
place of the switch.

hd3 converged once the switch was 8 um wide (`gate-switch-well.md`). The wakeup deck raises
ngspice's iteration limits, itl1 and itl2, to 500, after which the faulted run converged in
21 s. Raising itl1 alone, or the number of source steps, did not help.

The limits were raised in that deck alone. Raised in the main configuration's [spice]
options for every deck, they made the operating points at ff_cold_wcs, code 4, which need
source stepping after both kinds of gmin stepping fail, take 170 to 225 s in the loop and
AC benches against 35 to 54 s, and one mismatch sample of ac at slow_cold ran for minutes
(a clean-clone CI run, stopped).
