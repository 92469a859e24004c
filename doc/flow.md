# The logic through the stock OpenROAD flow

The logic is placed and routed as one block, `agc_top` (`rtl/agc_top.sv`), which holds the
gain control search `agc_search` driving the gain decoder `gain_decoder`. We run it through the
kit's stock ORFS flow for ihp-sg13g2 with `scripts/flow.sh WORK_DIR` (or `make flow`), which is
also the `flow` bench of `signoff/liavga.toml`. The script runs the flow to its final GDS, runs
the platform's minimal KLayout deck on that GDS, and prints three figures from the flow's reports
(`measure/flow_reports.py`).

| Port | Direction | Function |
|------|-----------|----------|
| clk | in | search clock |
| rst_n | in | asynchronous reset, active low |
| EN | in | power-down when low, asynchronous; holds the search and the decoder |
| too_high, too_low | in | comparator decisions |
| code[2:0] | out | gain code, G0 to G2 of the amplifier |
| ENB1 to ENB4 | out | active-low group enables from the decoder, held while EN is low |
| PD, PD_B | out | power-down lines from the decoder, not EN and EN |

## Constraints

The specification gives no clock for the search, so we constrain it at 10 MHz (100 ns), which is
ample for a loop that steps once per comparator decision. Inputs and outputs get a 20 ns budget
with no hold margin, counted from the registers' mean clock arrival once the tree is built
(`flow/agc_top.sdc`). The comparator flags (too_high, too_low) change at any time and enter
through two-register synchronisers in the search, so they keep the setup bound and have no hold
check, and so does EN, which the search synchronises as its hold input. EN also opens the
decoder's four latches and is no clock, so OpenSTA leaves the latches unclocked and would not
time the code through them: the code registers to the latches' D pins get one clock period
(`set_max_delay`), and the latches to ENB1 to ENB4 one period less the 20 ns output budget.
Every cell and net delay is derated by 5 %, early and late.

The flow times and repairs both Liberty corners in one run:

| Corner | Liberty |
|--------|---------|
| slow | sg13g2_stdcell_slow_1p08V_125C |
| fast | sg13g2_stdcell_fast_1p32V_m40C |

## Settings that differ from the stock design

- The clock tree is limited to 8 sinks a cluster, since Liberty's fanout limit of 8 binds it too.
- Timing is repaired after the tree in `flow/post_cts.tcl`, once the SDC has been read again on
  the built tree, instead of in the stock clock tree step.
- Routing tracks on Metal1 to Metal5 sit on the cells' grid (0.48 um in x, 0.42 um in y), and the
  global router keeps 30 % of each layer free.
- Fill uses filler cells only, with no decap cells.
- A hook after the final report writes the worst setup and hold slack of each corner from the
  same session, on the extracted parasitics (`6_corner_slack.rpt`). The stock report gives only
  the worst over all corners.

## Figures

| Figure | Source |
|--------|--------|
| violations | detailed routing DRC errors, nets with antenna violations, slew, capacitance and fanout violations at the finish, and KLayout violations |
| slack_slow_ns | worst of setup and hold slack at the slow corner |
| slack_fast_ns | worst of setup and hold slack at the fast corner |

The KLayout count leaves out the deck's global density and coverage rules (AFil, GFil, Metal1 to
Metal5 density and fill coverage, TopMetal1 and TopMetal2 density). They hold for a whole chip
after its fill, and the block alone cannot meet them. They fail on the block, and each is
listed in the bench's output as not counted.

## Results

The run below was made with `signoff sim signoff/liavga.toml flow --corner tt` on the routed
block, with parasitics extracted by the flow (OpenRCX), at commit b94133f, which added EN, the
search's hold and the decoder's latches. It took 44 s on two cores.

| Figure | Value | Limit |
|--------|-------|-------|
| violations | 0 | at most 0 |
| slack_slow_ns | 0.2219 ns (hold) | at least 0 |
| slack_fast_ns | 0.0649 ns (hold) | at least 0 |

Synthesis gives 72 cells, 15 of them registers (two more than before, the hold synchroniser)
and 4 latches, and the routed block holds 88 with the port buffers and the clock tree. Setup
slack is 59.4 ns at the slow corner and 59.6 ns at the fast one, set by EN to PD and PD_B,
the one path from an input straight to an output, which spends both 20 ns budgets. Before EN,
on agc_search as first committed (52c6ba5), the figures were 0 violations, 0.2441 ns and
0.0736 ns (hold), with 74 cells, 13 of them registers, and setup slack of 78.9 and 79.4 ns.
