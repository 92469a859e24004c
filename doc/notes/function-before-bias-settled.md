# Function read code 0 before the gate bias had settled

The pair's gates charge through their 1 Mohm bias onto the 8 pF coupling capacitors, about
16 us a time constant at slow_cold, while the startup bench counted only the output common
mode and VCTRL. `function` read code 0 from 65 to 70 us, when RS still sat about 10 mV off
V_S, and code 0 read 0.34 dB above `ac` at slow_cold.

Fix: the startup bench settles on the output common mode, VCTRL, each gate against VG and
RS against the mean of S1 and S2, and prints each node's own time. GP and GN are labelled in
the extracted core, so they are probed directly (`v(xdut.xcore.gp)`). `function` holds code 0
until 100 us after the supply's 90 % point, which is the start-up row's limit, and reads each
code over the last 2 us of its dwell.

Settle times from the supply's 90 % point at code 4, extracted core:

| corner | CM | VCTRL | GP - VG | GN - VG | RS - V_S | settle_us |
|---|---|---|---|---|---|---|
| tt | 33.5 us | 11.8 us | 48.0 us | 48.0 us | 46.4 us | 48.0 us |
| slow_cold | 55.1 us | 19.7 us | 78.3 us | 78.3 us | 75.9 us | 78.3 us |
| fast_hot | 17.6 us | 8.7 us | 25.2 us | 25.2 us | 24.2 us | 25.2 us |
| slow_cold_high | 53.9 us | 20.2 us | 78.4 us | 78.4 us | 76.0 us | 78.4 us |
| fast_hot_low | 17.8 us | 8.1 us | 25.0 us | 25.0 us | 24.0 us | 25.0 us |
| ff_cold_wcs | 50.5 us | 18.7 us | 76.3 us | 76.3 us | 74.0 us | 76.3 us |
| ss_hot_bcs | 19.3 us | 9.9 us | 26.1 us | 26.1 us | 25.1 us | 26.1 us |

The gates set the time at every corner, RS follows them within 2.5 us, and the output
common mode settles 7 to 26 us earlier.

`function` less `ac` at each code, extracted core:

| run | code 0 | code 1 | code 2 | code 3 | code 4 |
|---|---|---|---|---|---|
| slow_cold, code 0 read at 65 us | +0.337 dB | +0.086 dB | +0.018 dB | 0.000 dB | -0.012 dB |
| tt | +0.001 dB | +0.001 dB | 0.000 dB | -0.001 dB | -0.006 dB |
| slow_cold | +0.030 dB | +0.007 dB | +0.001 dB | -0.003 dB | -0.012 dB |
| fast_hot | +0.003 dB | +0.002 dB | 0.000 dB | -0.003 dB | -0.009 dB |
| slow_cold_high | +0.030 dB | +0.008 dB | +0.002 dB | +0.001 dB | -0.003 dB |
| fast_hot_low | +0.001 dB | -0.002 dB | -0.008 dB | -0.019 dB | -0.040 dB |
| ff_cold_wcs | +0.027 dB | +0.008 dB | +0.003 dB | +0.001 dB | -0.003 dB |
| ss_hot_bcs | +0.001 dB | -0.001 dB | -0.006 dB | -0.014 dB | -0.030 dB |

`function` takes the ratio of peak-to-peak swings of a 0.1 Vppd input, so what is left is
the large-signal gain against the small-signal one. Code 0 reads about 0.03 dB high at the
three cold corners, where the triode units' resistance falls with the swing
(`doc/notes/hd3-large-signal-gain.md`), and code 4 reads up to 0.04 dB low at the two hot
corners with a low supply, as the model bench found for its 0.4 Vppd tones (`doc/model.md`).
We did not separate these further.
