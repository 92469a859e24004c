# LAYOUT
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUT_DIR := build/layout

.PHONY: layout layout-picture

layout: $(LAYOUT_DIR)/vga_core.gds

# Magic reads stdin after a script error, so it gets /dev/null, and the GDS it writes last
# is the proof that the script ran to its end.
$(LAYOUT_DIR)/vga_core_magic.gds: layout/vga_core.tcl
	@test -f $(MAGIC_RC) || { echo "layout: $(MAGIC_RC) not found, set PDK_ROOT" >&2; exit 1; }
	@mkdir -p $(@D)
	rm -f $(@D)/*.mag $@
	LAYOUT_DIR=$(@D) magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/vga_core.tcl \
		</dev/null >$(@D)/magic.log 2>&1
	@test -s $@ || { echo "layout: no GDS from Magic, see $(@D)/magic.log" >&2; exit 1; }
	@grep '^centroid' $(@D)/magic.log

# Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD; this GDS is signed off.
$(LAYOUT_DIR)/vga_core.gds: $(LAYOUT_DIR)/vga_core_magic.gds layout/extblock.py
	$(PYTHON_EXE) layout/extblock.py $< $@

layout-picture: $(LAYOUT_DIR)/vga_core.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< doc/vga_core_layout.png
