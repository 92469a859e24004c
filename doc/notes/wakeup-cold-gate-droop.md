# Wake-up slow at ff_cold_wcs

At ff_cold_wcs (ff, 1.32 V, -40 C, wcs passives) the gain after a 50 us power-down comes
within 0.1 dB of its value before only 48.25 us after EN rises at code 4, and 20.75 us at
code 0, against a limit of 10 us. Two microseconds after the edge it reads 0.47 dB high at
code 4 and then falls with a time constant of about 30 us. Every other corner wakes in 2.5
to 8.25 us (wakeup bench, schematic leaves with the core extracted, `signoff sim` at every
corner and both codes).

The printed held nodes name the cause. VG steps 20 mV down when EN falls and droops at
0.56 V/ms while asleep (0.06 V/ms at fast_hot, 0.23 V/ms at tt). ms_ota restores VG within
2 us of the wake, but the pair's gates reach VG only through 1 Mohm onto the 8 pF coupling
capacitors, and they wake about 40 mV below it. The pair's source then sits below RS, the
array's units see more gate drive than the replica, and the gain reads high until the gates
have caught up. The droop is largest cold, where nothing leaks back from VDD to offset the
gate tunnelling of the devices biased from VG, whose channels are formed at 0.55 V while
their sources sit at VSS.

## Attempts

1. Precharging GP and GN to VG while asleep and for 3 us after the wake
   (`wakeup-gate-precharge.md`) held the gates' common mode but stored the tone as an
   offset at release, and was removed.
2. Releasing the OTAs and MS's drain on RUN, 1 us after EN (`wakeup-order.md`), took away
   the collapse of MD and VG at the wake, 13 us to 3 us at tt.
3. Lifting the sources under every switch that held a node (`held-node-leakage.md`) cut
   the droop of VG, VCX and VCTRL at fast_hot from 0.9 to 2.1 V/ms to under 0.8 V/ms, and
   the wake there from 15 us to 2.5 us.

The row stays in `signoff/pending` with these figures. The next step is the one that the
plan gives for P1: open the gate resistors at their VG end while asleep and until VG has
settled, so that the gates keep their own charge. That changes the drawn `vga_core`.

## With the gates cut from VG

Since VG is no longer held (`wakeup-held-vg.md`), the pair's gates keep their bias alone on
the coupling capacitors while asleep and rejoin VG on JOIN. At ff_cold_wcs they still droop
through the pair's own oxide, 0.29 to 0.54 V/ms over 50 us asleep, and the gain takes 28.75 us
at code 0 and 55.25 us at code 4 to come within 0.1 dB (wakeup bench with the second
power-down moved past a longer record, run outside CI; in CI the wake has not settled at
the end of its 20 us span). The same holds with VOCM at 0 V while asleep. The fix belongs
to W1 of the review: no field on a held node's oxide while asleep, and a fast settle of
the gates' common mode.

## The main configuration's gmin

Part of the droop measured here was the simulator's. gmin of 1e-10 S across every junction
drained 2.8 of the 3.3 nA that each gate lost at slow_cold, and in a trial at ff_cold_wcs it
made the difference between the gates drooping 312 mV/ms and rising 1.6 mV/ms. The wake and
leakage decks now take ngspice's own 1e-12 S, and the figures above, read with 1e-10 S, are
no longer what the wake bench prints (`sleep-gate-leakage.md`).
