# Held nodes drained at 125 C

With the holds in place, a 50 us power-down at fast_hot still took 15 us to wake at code 4
(wakeup bench, schematic). Asleep, VG fell at 2.1 V/ms, VCX at 1.5 V/ms and VCTRL at
0.9 V/ms, so VG was 0.1 V low at the wake. ms_ota put VG back within 2 us, but the pair's
gates follow VG only through 1 Mohm, and they came up 89 mV behind it.

The device currents at the end of the power-down (a transient at fast_hot, read with the
devices' ids) named the drains: NDO, ms_ota's output sink, 27 nA out of VG, and XNXC with
XNX in the gm servo, 24 nA out of VG through the step resistors. Each had a short switch
opened under it, but a 0.13 um switch leaks several nA per um at 125 C with only 30 to
80 mV across it, so the stack did little. The servo OTA's output device MN drained VCX in
the same way (26 nA).

## Fix

While asleep, a small PMOS lifts the source node between each of these devices and its
switch to VDD (MNU in ms_ota, XUX in the gm servo, MTU in both OTAs). The long device then
has its gate at VSS and its source at VDD, far below threshold, and the leakage of the
switch flows from VDD instead of from the held node. The wake-up at fast_hot, code 4, came
to 2.5 us. The cost is in the supply current asleep, 1.75 uA at fast_hot against 1.56 uA
before (powerdown bench).

What drains the held nodes now is mostly gate tunnelling, which the kit's models give at
about 15 pA per um^2 with 0.6 V on a thin gate: the array's gates on VCTRL, the pair's on
GP and GN. The wakeup bench prints each held node's droop rate.
