# CI over its time

A clean-clone run of `.ci/run` took 32 minutes on 8 cores, 28 of them in the simulations of
`signoff/liavga.toml`, against 20 minutes. A later machine may have 2 cores, so the CPU time
of the whole run counts as well as its longest bench.

Most of the time went to three things:

- `function` and `hd3` held the time step with the tmax of `tran` (5 ns over 170 us, and 1 ns
  over two 6 us records), so each step was that short everywhere, not only where the tone
  was read.
- Every operating point of the biased amplifier first spent 100 Newton iterations that never
  converge (`operating-point-newton.md`). The ac bench solves ten of them per run, and it runs
  81 times in CI (corners, 60 mismatch samples and the reruns of two planted faults).
- The model bench stepped its transistor tones at 5 ns.

## Fixes

- `function` gates its tone on for the last 3 us of each code only, and a 4 MHz tone into a
  dummy RC, on with it, keeps the step near 9 ns in those windows. Without it the solver
  took about 15 points a period there, and the input's peak-to-peak read 0.45 % low. Between
  the windows it takes long steps. Code 0 is now read after the start-up limit
  (`function-before-bias-settled.md`).
- `hd3` takes 1.5 us for its drive correction and 3 us for the measured record, at a 4 ns step,
  and `measure/hd3.py` reads the last 4 periods by default (`hd3-tone-start.md`).
- `startup` steps at 200 ns at most. At slow_cold its settle times differ by less than 5 ns
  from a run at 50 ns.
- `.option noopiter` in every deck that solves an operating point of the biased amplifier,
  and in the model bench's decks.
- `ac` sets its code pins by `alter`, so the netlist is read once per run, not once per code.
- `power` steps at 50 ns at most (its figure is unchanged to five digits), and the model bench
  at 10 ns.

No row, corner or sample was dropped, and no limit was changed.

## Times

CPU seconds of one run at the slowest corner we found, from `/usr/bin/time` around
`signoff sim signoff/liavga.toml BENCH --corner C -j 1` with the core extracted (so each
figure holds signoff's own start-up as well), times the runs that CI makes:

| bench | runs in CI | before, s a run | before, CPU min | after, s a run | after, CPU min |
|---|---|---|---|---|---|
| function | 7 | 416 | 48.5 | 42.7 | 5.0 |
| hd3 | 14 | 176 | 41.1 | 22.0 | 5.1 |
| startup | 7 | 47.1 | 5.5 | 14.9 | 1.7 |
| ac, corners | 7 | 41.6 | 4.9 | 9.9 | 1.2 |
| ac, mismatch samples | 60 | 42.6 | 42.6 | 11.0 | 11.0 |
| ac, planted faults | 14 | 41.6 | 9.7 | 9.9 | 2.3 |
| cmfb | 35 | 11.7 | 6.8 | 4.7 | 2.7 |
| replica, corners and codes | 35 | 14.1 | 8.2 | 5.5 | 3.2 |
| replica, mismatch samples | 60 | 15.5 | 15.5 | 7.2 | 7.2 |
| servo | 14 | 12.2 | 2.8 | 5.3 | 1.2 |
| drain | 14 | 14.4 | 3.4 | 5.7 | 1.3 |
| noise | 7 | 10.2 | 1.2 | 3.5 | 0.4 |
| offset, samples | 30 | 10.0 | 5.0 | 2.6 | 1.3 |
| psrr, samples | 30 | 5.0 | 2.5 | 2.1 | 1.1 |
| power | 1 | 62.3 | 1.0 | 14.0 | 0.2 |
| model | 7 | 93 | 10.8 | 34.7 | 4.0 |
| logic (and its fault), reset, magic_drc, flow | 5 | 56 in all | 0.9 | 49 in all | 0.8 |
| total | | | 210 | | 50 |

The model bench's time before is with its EN pin mended (`model-bench-en-pin.md`), as it did
not run at all before that. The seconds of the samples are half of a two-sample run.

The whole `signoff run signoff/liavga.toml --only spec -j 3` after the fixes (every row,
corner and sample, faults aside) took 36 CPU minutes, 35 of them in ngspice, and 12.3 minutes
on 3 cores of a machine that other jobs were loading. Its longest runs are `function` (44 s)
and the flow (about 40 s). `signoff run signoff/vga_core.toml -j 3` took 3.5 CPU minutes
(86 s on 3 cores, 3.2 minutes of it in the units bench), and the tests 40 CPU seconds.

From these we estimate the whole `.ci/run` at about 12 minutes on 8 cores (before 32), and
about 25 minutes on 2 cores (before about 110), taking the three planted faults to run one
after another in about 3 minutes and the tool install and builds at 1 to 2 minutes. We did
not run `.ci/run` itself.

## Benches to come

A transient from a supply ramp costs its number of steps, about 20 ms each on the extracted
amplifier. Give `tran` a tstep and tmax no shorter than the slowest edge that must be seen,
hold a short step only where a tone is read, and start operating points with
`.option noopiter`.

## With power-down

The first clean-clone run of `.ci/run` with the power-down benches took 44 minutes on 8
cores (2656 s, at the commit that added the start-up rows with EN). The sum of the run
times of `signoff/liavga.toml`'s simulations, each taken from its folder's file times with
eight running at once, was 18,200 s: `wakeup` 8170 s over 14 runs, `startup` 2580 s over
21, `ac` 2380 s over 67, `replica` 1470 s over 95, `function` 1190 s over 7, and every
other bench under 700 s.

- `wakeup` took 18,000 to 19,000 time points a run, held at 20 ns wherever a tone was
  read and started from a supply ramp. It now starts from the operating point with EN
  high and lets the solver choose its steps in the tone windows
  (`wakeup-measurement.md`, `wakeup-reference-before-settled.md`), about 5000 points.
- `startup`, `powerdown`, `function` and `hd3` use KLU. In a 40 s `powerdown` run at tt, 22 s
  went to factoring the matrix with the default solver and 0.9 s with KLU, over the same
  4538 iterations (ngspice `rusage`, run alone). Their figures agree under both solvers:
  `function`'s gains to four digits at tt, slow_cold and fast_hot, `powerdown`'s current to
  four digits at tt and fast_hot, `startup`'s three settle times at slow_cold within
  0.15 us, `hd3` to four decimals of a dB at all 14 runs. The kit's own ngspice start-up file warns that KLU does not yet work for every
  simulation, and `wakeup` showed it: the held nodes drooped about twice as fast under KLU
  (VG 0.44 against 0.23 V/ms at tt, code 0), and the wake at tt read 18.25 us against
  8.25 us. The default solver gave 0.23 V/ms and 8.25 us again with reltol 1e-5 and with a
  5 times shorter step limit while asleep, so the KLU figures are the ones that are off.
  `wakeup` keeps the default solver; run alone, both took the same time (99 s against
  100 s), but in CI, beside seven other runs, its 14 runs took 2590 s against 1060 s. The `ac` bench took 43 s with KLU against 31 s without, because its
  gmin stepping failed once and fell back, so the AC and loop benches keep the default, and
  `noise` does, because KLU breaks `.noise` in this ngspice.
- `startup` holds 20 ns steps from 0.5 us before EN's edge until RUN has risen. Its first
  window opened 0.5 us after the edge, and with KLU the late edge then stopped with
  timestep too small at slow_cold.
- `startup` records 130 us past the ramp or EN's edge at steps of up to 500 ns, against
  200 us at 200 ns. At slow_cold its three settle times moved by 0.21 to 0.26 us.
- The 60 mismatch samples of the ac bench solve codes 0 and 4 at 1 MHz only, which is
  what their rows read, and the 60 of the replica bench its operating point only, without the
  two loop-gain sweeps.
- `hd3` no longer solves an operating point of its own ahead of its AC point, which solves
  one anyway.
- The two configurations are signed off side by side (`make check`).

## Times with power-down

The clean-clone run at 0b98af1 took 1127 s on 8 cores, 956 s of it in the main
configuration's simulations, and a rerun after a change to the documents alone took
1132 s. A later run of nearly the same work, which added a row and printed figures but no
simulation, took 1291 s (1105 s in the simulations). Its `function` runs took 907 s in all
against 833 s for the same deck in the run at 0a3184e, so the time is the machine's as much
as the project's. A third clean-clone run of the same simulations, at 9e4c413, took 1363 s
(1162 s in the main configuration's simulations, 151 s in the planted faults), over the
20 minutes. The simulations must lose about a fifth of their run time before CI holds its
limit on a slow run. In that later run
the largest shares were `wakeup` (2160 s over 14 runs, on the default solver), `ac`
(1092 s over 67), `function` (907 s over 7), `replica` (845 s over 95), `startup` (818 s
over 21) and `model` (731 s over 7), 8797 s in all.

## Times with the power-down sequence

The wake cases grew from two sequences of 14 runs to three of 42 (50 us, 1 us and the code
change; the EN pulses; VOCM at 0 V), and a planted fault reruns the pulse sequence. Run on the
default solver, the 42 runs took 3757 s of the main configuration's simulations in a local
`signoff run`, whose simulations took 1018 s on 8 cores, and the fault's 14 runs took some
17 minutes, because signoff runs each fault's runs one after another on one core (faults
side by side). About 60 % of a wakeup run went to factoring the matrix (29 of 51 s at tt).

- `wakeup` uses KLU. The held nodes' droop and the wake times agree with the default solver
  (`benches/wakeup.sp`), and its 42 runs took 1120 s in the clean-clone run at 09f1d1c.
- Raising ngspice's iteration limits for every deck made the operating points at
  ff_cold_wcs take 170 to 225 s in the loop benches, and that CI run was stopped; they are
  raised in the wakeup deck alone (`operating-point-iterations.md`).
- The clean-clone run at 09f1d1c took 1117 s: 713 s in the main configuration's
  simulations and 370 s in its planted faults, of which the pulse fault was the longest. The
  second EN pulse now comes 7 us earlier, which shortens the pulse runs and that fault by
  about a fifth.

The clean-clone run at 50808e0, which the README quotes, took 1041 s: 670 s in the main
configuration's simulations and 343 s in its planted faults. A clean-clone run at bf85564,
whose simulations and figures are the same, took 1150 s (704 s and 409 s), and the pulse fault's runs, one after another, are the longest part of the faults. A
third clean-clone run of the same simulations, at 4c07857, whose figures are again the same,
took 1393 s (978 s and 377 s), over the 20 minutes: every bench ran 1.4 to 1.9 times slower
than at 50808e0 (wakeup 2149 against 1120 s, ac 1137 against 571 s), so the machine's own
speed moves CI's time by more than the margin, and CI does not yet hold its limit on every
run.

## The planted faults' cores

The clean-clone run at 0e3eaf8, whose simulations are those of 50808e0, took 1425 s (956 s
in the main configuration's simulations, 360 s in its planted faults), beside two single-core
bench runs of our own. The faults took a quarter of it. signoff runs each fault's row in a
nested run with its cores divided by the number of faults, 8 // 5 = 1, and that run's pool
holds two runs at a time. The pulse fault's 14 wakeup runs (713 s of run time) therefore went
two by two for 360 s, and for its last 200 s six of the eight cores were idle.

- `make check` gave `signoff run` twice the machine's cores (`-j 16` on 8 cores), so each
  fault got three and the faults shared the idle cores; since 86fbf11 it gives three times
  (`-j 24`, four per fault). The spec runs then went sixteen at a time; they were already bound by the machine's throughput (eight at a time, each ran 2 to 3
  times slower than alone: `function` at slow_cold_high took 65 s alone and 182 s in CI), so
  their phase took the same time (956 s against 962 s).
- The tests (86 s when beside the sign-off) run beside the two configurations.

The clean-clone run at 6b26c23 took 1135 s: 956 s in the main configuration's simulations,
169 s in its faults, with every figure the same as at 0e3eaf8. Later clean-clone runs, each
with the same 41 figures:

| commit | what changed | total | spec | faults |
|---|---|---|---|---|
| 68395ac | a bench that no row runs | 1108 s | 943 s | 155 s |
| c5a0d4e | the wake deck's gmin and its printed figures | 1245 s | 1031 s | 203 s |
| 86fbf11 | three times the cores (four per fault) | 1225 s | 1043 s | 171 s |

Between 68395ac and c5a0d4e the benches that neither commit touched (`startup`, `ac`,
`function`, `hd3`, `cmfb`) took 16 to 24 % longer, so the machine's speed moves CI by more
than the margin, and the 20 minutes do not hold on every run. The spec runs are bound by the
machine's throughput, so only less simulation shortens them further.

What did not cut the time, each tried on the wakeup deck:

- Source stepping alone (`gminsteps=0`) solves the operating point in 200 iterations instead of
  2200 at tt, to the same node voltages, but it fails at slow_cold and slow_cold_high, and in
  the AC bench a second operating point after source stepping gave a gain 0.04 dB off the first.
- The iteration limits at 200 instead of 500 halve the operating point's iterations, but the
  planted pulse fault's operating point then fails at slow_cold and slow_cold_high, code 4.
- `.nodeset` of 32 nodes at their tt values saved 8 % of the operating point's iterations.
- A 4 MHz pacing tone in place of the 20 ns pulse trains cut the time points by 30 %, but the
  rejected points rose from 419 to 735 and the run time stayed the same.
- Pulse trains with corners every 40 ns stopped with timestep too small at slow_cold, code 0,
  at the code change.
- The 10 ns and 100 ns pulses in runs of their own: the figures were the same and each
  corner's pair of runs was 20 % shorter than the one run, but the runs added 14 operating
  points, so the total time stayed the same.

Each EN edge costs about 1000 time points (the latches and the sequencing logic switch in
nanoseconds), the tone windows between them about 15 points a microsecond, and the operating
point of the wakeup deck about a fifth of a run. Simulated time between edges is cheap, so
shortening the sleeps or the records would save little.
