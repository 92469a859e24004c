# HD3 read through the coupling capacitors' DC step

The hd3 bench started its tone as a sine from zero. The coupling capacitors then took a DC
step of up to 1 % of the amplitude (1/(2 pi f tau), tau being 8 to 16 us), which decays
through the 1 Mohm gate bias during the record. In the 8-period window its drift read as
HD2 near -78 dBc and moved HD3 by up to 0.4 dB. At fast_hot_low, code 4, the bench gave
-57.3 dBc where a record without the step gives -56.9 dBc, and at fast_hot, code 0, -58.4
against -59.0 dBc.

A first try with a phase of 90 degrees on the sine source was worse. ngspice solves the
transient's operating point with each source at its value at t = 0, so the capacitors were
charged at the peak and the output carried -0.19 V of DC at code 0 (HD3 read -34 dBc).

Fix: the tone is a cosine switched on for t > 0, from a B source in series with the DC and
AC source, so the operating point sees the common mode alone and no DC step is left. The
record is 1 us of lead-in and 4 periods, at a 4 ns step. A record with a 1 ns step, 2 us more
lead-in and 8 periods gives the same HD3 within 0.02 dB at slow_cold code 0, fast_hot code 0
and fast_hot_low code 4 (extracted core).
