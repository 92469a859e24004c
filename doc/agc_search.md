# Gain control search

`agc_search` (`rtl/agc_search.sv`) sets the gain code of liavga from two flags of a level
detector on the output envelope. It moves the code one 3 dB setting per decision, waits a
hold-off after every step so that the amplifier and the detector settle, and leaves the code
alone while the level lies between the detector's two thresholds. Its `code` drives G0 to G2,
and the gain decoder inside liavga turns it into the group enables.

| port | direction | use |
|---|---|---|
| `clk` | in | decision clock |
| `rst_n` | in | reset, active low, asserted asynchronously |
| `too_high` | in | envelope above the upper threshold |
| `too_low` | in | envelope below the lower threshold |
| `hold` | in | keep the code, high in power-down (PD of the decoder in `agc_top`) |
| `code[2:0]` | out | gain code to G2..G0, 0 (0 dB) to 4 (12 dB) |

| parameter | default | use |
|---|---|---|
| `HOLD_CYCLES` | 32 | clock cycles after a step in which no decision is taken, at least 1 |

## Operation

Reset sets the code to 0, the lowest gain, so that a strong signal at power-up does not
overload the receiver. The hold-off counter is loaded at reset too, so the first decision
waits as long as any later one.

Each flag passes a two-stage synchroniser, because the comparators of the detector switch
at any time. Once the hold-off has run out, the search steps:

- down by one when only `too_high` is asserted and the code is above 0;
- up by one when only `too_low` is asserted and the code is below 4;
- not at all when neither or both flags are asserted.

A step reloads the hold-off, so with a flag held the code moves once every
`HOLD_CYCLES + 1` cycles. The first step after a flag rises comes two or three cycles later,
through the synchroniser.

The detector's window must be wider than one step, or the search hunts between two codes.
We use 2.25 dB either side of the target in the logic bench, which leaves 0.75 dB for gain
error before a level meant for one code also fits its neighbour. The hold-off must also
cover the settling of the detector. In the logic bench the clock runs at 4 MHz, so the
default hold-off lasts 8 us against the two 1 us poles of the detector.

The release of `rst_n` must be synchronous to `clk`, since the block has no reset
synchroniser of its own.

## Hold in power-down

`hold` comes from the power-down pin EN, which changes at any time, so it passes a
two-stage synchroniser like the flags, and reset counts as held until the synchroniser has
seen `hold` low. Used raw, a `hold` edge next to a clock edge on which a step was due could
catch the three code bits half updated (3 to 4 is 011 to 100), and the code would jump.

While held, the code stays and the hold-off counter stays loaded. So the code is kept across
the power-down, and the first decision after `hold` falls comes two cycles (the synchroniser)
and a whole hold-off later, as after reset. A hold-off that froze where it was and resumed
would act on stale flags: in power-down the outputs sit at VSS, the detector reads too_low,
and with the hold-off run out before the power-down the search would step up within three
cycles of the wake, before the amplifier and the detector have woken. In the logic bench that
variant stepped from 2 to 3 right after the first wake (3 failures; the search without hold
gave 5). The hold-off must therefore also cover the amplifier's wake and the detector: 8 us
here, against the model's 2 us constant. The amplifier's wake-up budget is 10 us to within
0.1 dB; a first-order wake is inside the detector's 2.25 dB window in a third of that, and
the detector adds about 2 us, so the default is kept. The transistors' wake is not first
order, and once the wake-up bench gives its figure, a wake slower than the hold-off needs a
longer hold-off or a wake count of its own.

Through the synchroniser, a step that is due on one of the two clock edges after `hold`
rises still happens. The decoder has then already closed its latches on EN falling, and
applies that one step when EN rises. From the third edge on the code does not move.

`agc_top` drives `hold` from the decoder's PD (PD = not EN), so the code that the decoder
holds in power-down is the search's own when EN rises.

## Verification

| bench | runs | checks |
|---|---|---|
| `tests/cases/agc_search_tb.sv` | pytest (`tests/test_agc_search.py`), on the RTL, on yosys's generic gates and on kit cells | reset code, limits at 0 and 4, no step on both flags, exact hold-off, a level in the window holds the code, a flag shorter than the hold-off is ignored, either flag ignored while held, a whole hold-off after hold falls, held through reset, asynchronous reset |
| `benches/reset.sh` with `benches/reset_tb.sv` | signoff bench `reset`, row `logic_reset` | unknown outputs of the search and the decoder (with PD and PD_B) after reset, with the flags unknown during reset and a power-down phase at the end, on the RTL and on generic gates |
| `benches/logic.sp` | signoff bench `logic`, row `logic_bench` | `agc_top` (the search held by PD, driving the decoder) in Icarus through d_cosim around the Verilog-A model, closed by a rectifying envelope detector |

The reset bench runs the gate netlist as well, because Icarus takes the false branch of an
`if` on an unknown, so an unreset register can leave the RTL outputs known.

The logic bench drives a 1 MHz tone through the 1 kOhm differential source and steps its
level every 60 us. The expected code of each segment follows from the nominal gains:

| segment | input level | expected code | case |
|---|---|---|---|
| 1 | target at code 2 | 2 | climb from reset |
| 2 | target at code 4 | 4 | |
| 3 | 6 dB below code 4's target | 4 | top limit |
| 4 | between codes 1 and 2, from above | 2 | window holds |
| 5 | target at code 3 | 3 | |
| 6 | target at code 1 | 1 | |
| 7 | target at code 0 | 0 | |
| 8 | 6 dB above code 0's target | 0 | bottom limit |
| 9 | between codes 1 and 2, from below | 1 | window holds |
| 10 | target at code 4 | 4 | three steps up |
| 11 | target at code 2 | 2 | two steps down |
| 12 | target at code 2, EN low from 662 to 712 us | 2 | held while asleep, where too_low would climb, and no step on the wake |
| 13 | target at code 4 from 722 us, EN low from 721 to 741 us | 4 | held while the level changes asleep, then two steps up |

The code is read 15 us and 1 us before each segment ends, and every read that differs from
the expected code counts as one failure. The lowest and highest code from 661 to 719 us and
from 720 to 741 us must both be 2, which adds four reads. Each reading starts at -1, so a
measurement that fails counts as a failure too.

The planted fault `tests/faults/agc_step_up_without_low.patch` drops `too_low` from the
step-up decision, so the search climbs whenever the level is not too high. The unit bench
catches it, and the `[[fault]]` entry holds the logic bench to catching it.

The logic bench includes `model/liavga_model.spice` and needs `build/model/liavga.osdi`
through `[spice] osdi`, so it runs once the Verilog-A model is in the project.

## Results

At commit b94133f (EN, the hold input and the decoder's latches):

| run | source | figure |
|---|---|---|
| `signoff sim signoff/liavga.toml reset --corner tt` | RTL and generic gates | `unknown_outputs = 0` |
| `python3 -m pytest -q tests/test_agc_search.py` | RTL, generic gates and kit cells | 9 passed, 23 checks each |
| `signoff sim signoff/liavga.toml logic --corner tt` | agc_top's RTL around the Verilog-A model | `failures = 0`, every segment at its expected code, the code at 2 from 661 to 719 us and from 720 to 741 us |
| the same bench with the hold-off frozen instead of loaded while held | RTL around the model | `failures = 3`: the code steps to 3 right after the first wake |
| the same bench with `hold` tied low in agc_top | RTL around the model | `failures = 5`: the code climbs to 4 while asleep |
| the same bench with this fault applied to agc_search | RTL around the model | `failures = 10` |
| `signoff run --only faults` on a temporary configuration holding only the logic bench and this fault | RTL around the model | fault caught |

Before EN, merged with the model at 1a9045c, the logic bench gave `failures = 0` and the
fault `failures = 9` (`signoff run signoff/liavga.toml --only faults`, this fault alone).
