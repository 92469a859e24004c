current_design agc_top

# CLOCK
# The search steps once per comparator decision, so a 10 MHz clock is ample.
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS, LOADS AND LIMITS
set inputs [get_ports {rst_n EN too_high too_low}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs
set_max_fanout 8 [current_design]

# DERATES
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# PORT BUDGETS
# Budgets count from the registers' mean clock arrival once the tree is built, so the flow
# sources this file again after clock tree synthesis.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 20.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 20.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# ASYNCHRONOUS FLAGS
# The comparator flags and EN change at any time and enter the search through two-register
# synchronisers, so they keep their setup bound but have no hold relation to the clock. EN
# also opens the decoder's latches and drives PD and PD_B, with no clock at all.
set_false_path -hold -from [get_ports {EN too_high too_low}]

# DECODER LATCHES
# EN opens the decoder's latches and is no clock, so OpenSTA leaves the latches unclocked and
# the paths through them untimed. The code registers to the latches' D pins get one clock
# period, and the latches to ENB1 to ENB4 one period less the output budget, as any output.
set_max_delay $clk_period -to [all_registers -level_sensitive -data_pins]
set_max_delay $clk_period -to [get_ports {ENB1 ENB2 ENB3 ENB4}]
