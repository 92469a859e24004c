# SCHEMATICS
XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_CELLS := bias_mirror vga_sources cmfb_amp replica_ota servo_ota ms_ota gate_drivers vga_core
XSCHEM_NETLISTS := $(XSCHEM_CELLS:%=build/xschem/%.spice)

.PHONY: schematics sheets

# The array sheet vga_core is typed out by its script; `make sheets` types it out again into
# build/sheets, and signoff's rebuilt check holds the committed sheet equal to it.
sheets:
	@mkdir -p build/sheets
	python3 xschem/make_vga_core.py build/sheets

schematics:
	@test -f $(XSCHEM_RC) || { echo "schematics: $(XSCHEM_RC) not found, set PDK_ROOT" >&2; exit 1; }
	@mkdir -p build/xschem "$$HOME/.xschem"
	rm -f $(XSCHEM_NETLISTS)
	cd xschem && for cell in $(XSCHEM_CELLS); do \
		xschem --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory' -n -s -q -x \
			-o ../build/xschem $$cell.sch || exit 1; \
	done
	@for netlist in $(XSCHEM_NETLISTS); do \
		test -s $$netlist || { echo "schematics: $$netlist missing" >&2; exit 1; }; \
	done
