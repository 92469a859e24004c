# Reading the gain after a wake-up

The first wake-up bench read the gain as the peak-to-peak output over 1 us windows. A
differential offset that decays after the wake (the gates' bias settling through 1 Mohm)
adds its own change within the window to the peak-to-peak, so at tt it read gain errors of
0.2 dB that the tone itself did not have. `measure/wakeup.py` now fits a constant, a slope,
a sine and a cosine at 1 MHz to each window, and the gain is the sine's amplitude; its tests
include a drifting baseline that must not count.

The windows also need short steps. A triangle pulse with zero width, meant to put a
breakpoint every 20 ns, gave none: ngspice took 70 to 150 ns steps and the fit had 13
points in a period. With 20 ns rise, fall and width the corners are breakpoints. The same
pulses cover the supply ramp, because at 100 to 500 ns steps the solver stopped there with
"timestep too small" at the decoder's latch outputs (tt and slow_cold).

## Fitting the solver's points

Held at 20 ns through every window, the wakeup bench ran 18,000 to 19,000 time points at
each corner, 8 to 9 minutes each in CI. The fit now takes the solver's own points, each
weighted by the time it stands for, and no longer interpolates onto a grid, so the windows
need no forced step. The solver takes about 57 ns there by itself. The tests include steps
of 70 to 150 ns, at which the old interpolation read about 3 % low, and too few points in
a window must fail.
