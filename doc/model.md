# Verilog-A model

The behavioural model of liavga is the Verilog-A module `liavga_va` in `model/liavga.va`. It has
the pins of `liavga` in the same order, EN last, and is compiled by OpenVAF into `build/model/liavga.osdi`
(`make model`, part of `make`). Benches include `model/liavga_model.spice`, whose subcircuit
`liavga_model` holds the device with nominal parameters that an instance can override.

The code is read from G0 to G2 against VDD/2, and codes 5 to 7 give the gain of code 4. With
the gain g of the code and the differential input u = V(INP, INN), the differential output is

    vout = g (u - a3 u^3) / (1 + s / (2 pi pole_hz))

and OUTP and OUTN sit at w (V(VOCM) plus and minus vout/2), driven by ideal sources, where w is
the awake state of the power-down below (1 when enabled). IREF sees a resistor to VSS so that a
current source on it has a load. The model draws no supply current, in power-down or not, and
has no noise, offset, slew limit or clipping.

### Power-down

EN is read against VDD/2 like the code pins, as e = 1 (enabled) or 0 (power-down), and drives
an internal node of unit conductance and capacitance `wake_us`, so that

    w = e / (1 + s tau_wake),    tau_wake = wake_us

and both outputs are multiplied by w. With EN low both outputs sit at VSS (0 V), the power-down
level that the analog design states. When EN rises w returns to 1 first order, and when EN
falls it decays to 0 with the same time constant; the common mode and the signal wake
together, on the one constant. This is an RC state built with ddt, because OpenVAF compiles
`transition`, `cross`, `timer`, `idtmod` and `absdelay` but gets them wrong. The code pins are
read all the time, so the code on the pins when EN rises is the one that the model wakes
with, as the decoder takes it then; the amplifier's gain, not only its level, settles through
its loops on a wake, and the model does not show that.

`wake_us` defaults to 2 us, a set value. A first-order return comes within 0.1 dB after
4.5 time constants, 9 us, against 2.5 to 4.75 us that the wakeup bench reads on the
transistors after 50 us asleep at six corners (`doc/datasheet.md`). The model has no slow
tail like the one at ff_cold_wcs, and none of the transistors' sequence (the gain returns
only once RUN and JOIN have risen). The EN behaviour is not compared against the transistors
by any row: no bench fits `wake_us`, and the `model` bench holds EN high in both decks. The
wakeup bench prints, for every wake, `*_tau_us`: the time constant of a first-order return
that comes within 0.1 dB when the transistors do (their wake time over 4.47), from which
`wake_us` is to be taken once the wake no longer depends on the sleep's length.

| parameter | default | meaning |
|---|---|---|
| `gain0_db` to `gain4_db` | 0, 3, 6, 9, 12 | low-frequency gain of codes 0 to 4, dB |
| `pole_hz` | 30e6 | the one pole, Hz |
| `a3` | 0 | input-referred cubic coefficient, 1/V^2 (positive compresses) |
| `rref` | 50e3 | IREF to VSS, ohm |
| `wake_us` | 2 | time constant of the wake from power-down and of the fall into it, us |

## Fit and check

The `model` bench (`model/model_bench.py`) fits the model to the transistors at the corner
that signoff gives it, and compares the two. It simulates the whole amplifier with the extracted
`vga_core` through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, in the fixture of the other benches
(1 kOhm differential source, 1 pF per output, VOCM 0.65 V, 10 uA into IREF, EN held at VDD
through 100 ohm in both the transistor and the model deck):

- An AC sweep from 1 MHz to 300 MHz at each code gives the gain at 1 MHz, and the 3 dB corner
  of code 4 gives `pole_hz`. Each `gainK_db` is the 1 MHz gain with the pole's loss there added
  back.
- A transient at each code drives a 1 MHz tone whose amplitude gives 0.4 Vppd at the output
  by the AC gain, and a second one at code 0 gives 0.2 Vppd. The transistors must reach
  0.4 Vppd within 5 %, or the bench fails. The third harmonic of the two code 0 tones, signed
  by its phase against the fundamental, gives a3 at each amplitude, and `a3` is the straight
  line through the two in the square of the amplitude, taken at zero amplitude.
- The fitted parameters go into `parameters.spice` in the run's folder, and the model is driven
  with the same five 0.4 Vppd tones.

`gain_err_db` is the largest magnitude over the five codes of the model's fundamental less the
transistors', both taken from the last two periods after 1 us of settling. The row `model_gain`
holds it to 0.3 dB. The bench also prints the parameters, the two HD3 figures of code 0
(`hd3_0_low_dbc`, `hd3_0_dbc`) and the error of each code (`err0_db` to `err4_db`).

### What model_gain compares, and what it does not

`model_gain` compares the model's 1 MHz fundamental with the transistors' on the same 0.4 Vppd
tones, at the corner where the model was just fitted. The gains are fitted from the same 1 MHz
AC run: each `gainK_db` is the transistors' small-signal gain at 1 MHz with the pole's loss
there added back, and the model gives that gain back at 1 MHz by construction. So the figure
(0.069 dB at worst in the CI run at 6f189d7) mostly measures the transistors' compression at
0.4 Vppd, the difference between their AC gain and their gain on the tone, which the fitted
a3 does not reproduce; it says little about the fit's predictive power (the design review's
V17). It does not check the gain at any other frequency (the pole comes from code 4 alone and
serves every code), at any other level, or with parameters fitted at one corner and used at
another, and it does not check the cubic term, the common mode, IREF or power-down.

We ran the bench once at each of the seven corners with
`signoff sim signoff/liavga.toml model --corner C --samples 0`, one corner at a time on one core
of a loaded machine, on commits `1a9045c` (tt) and `ca7116d` (the others), which hold the same
model and bench. The core was extracted from its layout and the other blocks were schematics.

| corner | gain0 dB | gain4 dB | pole MHz | a3 1/V^2 | HD3 code 0, 0.4 Vppd | gain_err_db | worst code | run time |
|---|---|---|---|---|---|---|---|---|
| tt | 0.026 | 12.043 | 29.6 | -0.127 | -65.3 dBc | 0.026 | 0 | 118 s |
| slow_cold | -0.106 | 12.397 | 26.4 | -0.110 | -62.5 dBc | 0.013 | 1 | 149 s |
| fast_hot | 0.180 | 11.671 | 33.4 | -0.308 | -58.2 dBc | 0.068 | 0 | 120 s |
| slow_cold_high | 0.084 | 12.547 | 26.4 | -0.134 | -60.3 dBc | 0.012 | 0 | 143 s |
| fast_hot_low | -0.152 | 11.406 | 33.5 | -0.195 | -93.9 dBc | 0.074 | 0 | 89 s |
| ff_cold_wcs | 0.173 | 12.675 | 26.5 | -0.153 | -59.3 dBc | 0.012 | 0 | 128 s |
| ss_hot_bcs | -0.283 | 11.207 | 33.3 | -0.214 | -67.9 dBc | 0.071 | 0 | 97 s |

The row is met at every corner with a margin of more than 0.2 dB. The model reads high at
every code and corner. At the cold corners and tt the error is 0.004 to 0.026 dB. At the
three hot corners it is 0.02 to 0.07 dB, and still 0.02 to 0.05 dB at code 4, where the cubic
term is negligible, so most of it is a difference between the transistors' AC gain and their
gain on a 0.4 Vppd tone. We have not split it further.

After MS's drain was put under `ms_ota` (`doc/notes/ms-drain-voltage.md`), the clean-clone CI
run at commit 6f189d7 gave 0.012 to 0.069 dB over the same seven corners, worst again at
fast_hot_low. With EN added to the model, the decoder and both decks (commit b94133f, EN held
high, core extracted), `signoff sim signoff/liavga.toml model --corner tt` gave 0.0255 dB at
code 0 (gain0 0.092 dB, gain4 12.100 dB, pole 29.6 MHz, a3 -0.122 1/V^2, HD3 of code 0 at
0.4 Vppd -66.0 dBc) in 125 s.

The fitted a3 is small and negative at every corner, which means a slight expansion. At 0.4 Vppd
the HD3 of code 0 is -58 dBc or lower, and at fast_hot_low it passes through a null, so there
a3 comes mostly from the 0.2 Vppd tone. The whole bench takes six transistor transients of 3 us
and one AC run of five codes. Those run times were measured with a 5 ns step and with plain
Newton tried before gmin stepping at each operating point. With a 10 ns step (100 points a
period) and gmin stepping at once, the bench takes 41 s of CPU at slow_cold, and its figures
there moved by less than 1e-4 dB (a3 by 0.07 %).

## Records

Two records are too long for CI and are made from the model by `make model-records`, which
reads the parameters of the last `model` run at tt:

    signoff sim signoff/liavga.toml model --corner tt --samples 0
    make model-records

Both records below were made from the tt parameters of the table above (`make model-records`
on commit `ca7116d`). They are model results, not transistor results.

- **Compression.** Each code is driven with a 1 MHz tone from 0.02 to 2 Vppd at the input, and
  the output's fundamental is plotted in `doc/model_compression.png` (written by
  `model/plot_compression.py` from `build/model/records/compression.csv`). No code reaches a
  1 dB compression point. Because a3 is negative, the model expands slightly, and it has no
  clipping, so at 2 Vppd in it gives 8.8 Vppd out at code 4 on a 1.2 V supply. This is a miss
  of the model. It holds near the 0.4 Vppd at which it was fitted and checked, and not at large
  swing. In an exploratory run of the bench at tt with the second tone at 0.8 Vppd instead
  of 0.2 Vppd (not kept), the transistors' HD3 at code 0 rose from -65 dBc at 0.4 Vppd to
  -35 dBc at 0.8 Vppd, with the opposite sign.
- **Two tones.** Code 4, tones at 0.95 and 1.05 MHz each giving 0.4 Vppd at the output,
  200 us after 1 us of settling, Hann window. IM3 at 0.85 and 1.15 MHz is -72.5 dBc on both
  sides, equal to 3/4 a3 A^2 for the fitted a3, and HD3 of one tone is -82.0 dBc. The floor
  between 3 and 10 MHz is at -215 dBc, which is numerical.

![Gain compression of the model](model_compression.png)

## Planted fault

`tests/faults/triode_group_missized.patch` gives group 4 twelve units in place of twenty-two, in
both the sheet generator and the layout script, as a slipped digit would. The fault's build
types the sheet out again and remakes the netlists and the layout, and the fault entry expects
the row `step_9_12` to fail.

The run of the fault alone (`signoff run signoff/liavga.toml --only faults`, commit
`1a9045c` with the fault entry added) gave `step_9_12` at 1.83 to 2.02 dB at all seven corners
(1.83 dB at ss_hot_bcs), against the limit of 2.6 to 3.4 dB. Without the fault the row reads
2.95 dB at tt. The same command then starts signoff's clean run of every row, which takes
hours on one core, and we stopped it there, so the final caught verdict was not printed. The
model is refitted at each corner, so `model_gain` is not the row that catches this slip, and
we did not run the model bench with the fault.
