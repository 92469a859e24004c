# Gain drifting before the first power-down at ff_cold_wcs

At ff_cold_wcs the pair's gate current is large enough (several nA a gate) that the 1 MHz
tone shifts its mean, and the gates' bias moves through 1 Mohm onto 8 pF after the tone
starts. The gates' common mode against VG went from -0.4 to -2.6 mV in the first 20 us and
the gain from 12.69 to 12.75 dB, with no power-down at all (wakeup bench, code 4, from the
operating point). Judged against the gain at 5 us, a wake 20 us later read 0.05 dB of drift
that no power-down had caused.

Fix: `measure/wakeup.py` judges each wake against the periods just before its own
power-down (or against the end of the record where the code moved), not against the first
one.
