# Replica OTA systematic offset at slow_cold

At slow_cold VDD is 1.08 V and VCTRL 0.76 V, far from the mirror node of the five-transistor
OTA. The OTA needs about 11 mV between TA and TB to hold VCTRL there, against 3 mV at tt.
The startup row only gives a figure when the split is below 5 mV, so startup has no figure
at slow_cold, and the offset is part of the +0.6 dB gain shift at that corner.

Open: a cascoded or two-stage OTA is needed; there is no headroom for cascodes on the
diode side at 1.08 V. Listed in signoff/pending.

Later: with two replica units (drop about 0.22 V) and a 5 uA OTA with long inputs, the split
is 4.6 mV at slow_cold and startup gives 28 us there. The split over the drop is still near
2 % (note "Replica split near 2 % of the drop").
