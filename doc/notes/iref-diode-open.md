# IREF pin left off the reference diode

The first bias_mirror drew the 10 uA reference into a pin that no device used, while the
diode MB0 sat on VBN. VBN read 0.6 mV in the first operating point at tt and every mirror
in the amplifier was off.

Fix: the IREF pin is now the drain and gate of the stacked reference diode, and VBN is taken
from the lower diode through the RF and CF filter.
