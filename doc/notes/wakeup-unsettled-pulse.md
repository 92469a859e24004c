# A pulse wake that had not settled let its row pass

The clean-clone CI run at da3196e reported the planted fault `bias_off_with_en.patch` as not
caught: no item of `wakeup_pulse` went from pass to fail. Its records showed the fault plainly.
At tt, slow_cold, slow_cold_high and ff_cold_wcs the first pulse's wake had not settled at the
end of its span, while the second pulse's wake read 3.25 to 4.25 us.

Cause: the pulse sequence writes two wakes under one name, `pulse_us`. `measure/wakeup.py`
printed no figure for the wake that had not settled but still printed the other, and the row
takes the worst of the values that a run prints, so it read the settled wake alone and passed.
In the earlier CI runs the fault was caught only because, at slow_cold, code 0, neither pulse
had settled and that run printed no value at all.

Fix: once any wake of a name has not settled, the measure prints no value under that name for
the run, and says why; the row then reads no value there and fails. A test checks it with the
unsettled wake first and second. On the stored records of da3196e's fault run the measure now
withholds `pulse_us` at tt, and in the clean-clone runs at c5a0d4e and 86fbf11 the fault is
caught again.
