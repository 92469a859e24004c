# GAIN DECODER
DECODER_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
DECODER_LIBERTY := $(DECODER_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
DECODER_KIT_SPICE := $(DECODER_CELLS)/spice/sg13g2_stdcell.spice
# The subcircuit's ports, as spice/liavga.spice and benches/loops.inc connect them; read_slang
# sorts the module's own ports, so the order is given here.
DECODER_PORTS := G0,G1,G2,EN,ENB1,ENB2,ENB3,ENB4,PD,PD_B

.PHONY: decoder decoder-test

decoder: build/rtl/gain_decoder.spice

# Run yosys with TMPDIR=/tmp, since abc can hang when TMPDIR points elsewhere.
build/rtl/gain_decoder.json: rtl/gain_decoder.sv rtl/synth.tcl $(DECODER_LIBERTY)
	@mkdir -p $(@D)
	TMPDIR=/tmp LIBERTY=$(DECODER_LIBERTY) OUT_DIR=$(@D) yosys -q -l $(@D)/synth.log -c rtl/synth.tcl

build/rtl/gain_decoder.spice: build/rtl/gain_decoder.json scripts/kit_port_order.py $(DECODER_KIT_SPICE) rtl/decoder.mk
	python3 scripts/kit_port_order.py --ports $(DECODER_PORTS) $< $(DECODER_KIT_SPICE) $@

decoder-test:
	python3 -m pytest -q tests/test_gain_decoder.py tests/test_kit_port_order.py
