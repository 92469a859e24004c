# Plain Newton never converges at the operating point

Every operating point of the biased amplifier fails plain Newton from zero and is found by
dynamic gmin stepping. That holds for each `op` and for the one that each `ac`, `noise` and
transient from a fixed supply solves first. ngspice spends its 100 iterations (itl1) on the
failed attempt before it steps gmin, and that was about three quarters of the ac bench's
time (39 s of CPU at slow_cold, ten operating points).

Fix: `.option noopiter` in each deck that solves an operating point of the biased amplifier,
and in the decks that the model bench writes. The ac bench then takes 11.5 s at slow_cold.
Every figure of ac, cmfb, replica, servo, drain, noise, offset and psrr at tt, slow_cold and
fast_hot (extracted core, 402 figures) is the same as before within 1e-4 relative.
