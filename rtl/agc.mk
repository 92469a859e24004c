# GAIN CONTROL SEARCH
AGC_DIR := build/agc

.PHONY: agc agc-test

all check: agc

agc: $(AGC_DIR)/agc_search_tb.vvp $(AGC_DIR)/agc_search_gates.v $(AGC_DIR)/agc_cosim.vvp

$(AGC_DIR)/agc_search_tb.vvp: rtl/agc_search.sv tests/cases/agc_search_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ tests/cases/agc_search_tb.sv rtl/agc_search.sv

# Generic gates only: the check is that yosys reads and maps every construct.
$(AGC_DIR)/agc_search_gates.v: rtl/agc_search.sv
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(@D)/synth.log \
	  -p "read_slang $<; synth -top agc_search; check -assert; stat; write_verilog -noattr $@"

# d_cosim loads this file in benches/logic.sp: agc_top, the search with the decoder.
AGC_COSIM_SOURCES := benches/agc_cosim.sv rtl/agc_top.sv rtl/agc_search.sv rtl/gain_decoder.sv

$(AGC_DIR)/agc_cosim.vvp: $(AGC_COSIM_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(AGC_COSIM_SOURCES)

agc-test:
	python3 -m pytest -q tests/test_agc_search.py
