# HD3 drive set from the small-signal gain

The hd3 bench set its tone from the AC gain at 2 MHz. At slow_cold, code 0, the output then
reached 0.414 Vppd: the triode units' resistance falls with the swing, so the large-signal gain
is 3.5 % above the AC gain, and the post script refused the figure.

Fix: a first transient corrects the drive by the peak-to-peak output it reaches, and the second
transient is the one measured. The output lands within 1 % of 0.4 Vppd.
