export DESIGN_NAME = agc_top
export DESIGN_NICKNAME = agc_top
export PLATFORM = ihp-sg13g2

# SOURCES
export AGC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export AGC_SEARCH ?= $(AGC_ROOT)/rtl/agc_search.sv
export VERILOG_FILES = $(AGC_ROOT)/rtl/agc_top.sv $(AGC_SEARCH) $(AGC_ROOT)/rtl/gain_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(AGC_ROOT)/flow/agc_top.sdc
export AGC_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 110 110
export CORE_AREA = 20 20 90 90
export MAKE_TRACKS = $(AGC_ROOT)/flow/make_tracks.tcl
export PLACE_DENSITY = 0.5

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(AGC_ROOT)/flow/post_cts.tcl

# ROUTING AND FILL
export FASTROUTE_TCL = $(AGC_ROOT)/flow/fastroute.tcl
# Fill takes filler cells only: decap cells in the fill left violations on this platform.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(AGC_ROOT)/flow/corner_slack.tcl
