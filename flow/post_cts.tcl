# PORT BUDGETS ON THE TREE
# The stock step repairs before the budgets see the tree, so repair runs here instead.
set ::clock_tree_built 1
read_sdc $::env(AGC_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
