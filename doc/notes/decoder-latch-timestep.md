# Timestep too small at the decoder's latches

Once the decoder held its enables in latches (sg13g2_dlhq_1), transients stopped with
"timestep too small, trouble with node xdut.enb1": at the end of the supply ramp at tt and
slow_cold with steps of up to 100 or 500 ns, and at ff_cold_wcs, -40 C, 1 ns after the
code pins moved (2 ns edges) while EN was low. Through the ramp, `gmin=1e-10` or steps held
at 20 ns let the deck run on. The code change needed its edges slowed to 20 ns; `gmin` and
a tighter `abstol` did not help there.

`gmin=1e-10` is now among the [spice] options of the main configuration. It did not move
the power-down current, the smallest current that a row reads: 1.747657 uA at fast_hot with
it and 1.747659 uA without (powerdown deck, one run each).
The benches with a supply ramp keep 20 ns steps through it, and every code pin has
20 ns edges.

## Other edges

A clean-clone CI run stopped three more benches in the same way: `function` at
slow_cold_high 6 ns into the first code change (its tone was off there, so the solver came
into the edge with 1 us steps), `powerdown` at slow_cold in the supply ramp (100 ns steps),
and `wakeup` at slow_cold 0.9 us after EN rose, where RUN switches. Each stopped at the same
time point in every rerun, and a small change anywhere (another solver, `rshunt`, a wire
load on ENB1) moved the stop or removed it, so none of those was taken as the fix. Every
bench now holds 20 ns steps over each edge of the code pins, of EN and of RUN, and through
every supply ramp. All seven corners of `function`, `powerdown` and `wakeup` then ran to
their end.

## With the power-down sequence

With the sequencing logic in `bias_mirror`, two more runs stopped the same way in a local
`signoff run`: `startup` at slow_cold with EN's 10 ns edge 50 us after the ramp (2 ns into
the edge, trouble with vdd#branch), and `wakeup` at ff_cold_wcs, code 0, at the code change
while asleep (trouble with xdut.enb1). Both decks now hold 5 ns steps over that edge itself,
after which both runs ended; slowing the code pins' edges to 100 ns also let the wakeup run
end, but the steps keep the stimulus as it was.
