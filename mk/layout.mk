# Drawn preamp core and the netlist that the channel's runs take
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
CORE_CELLS := cells/preamp_core.spice cells/preamp_ota.spice cells/bias.spice

.PHONY: layout extract

layout: build/layout/preamp_core.gds

extract: build/merged/preamp_core.spice

build/layout/preamp_core.gds: layout/preamp_core.tcl layout/finish_gds.py
	mkdir -p build/layout
	rm -f $@
	printf 'drc off\nsource layout/preamp_core.tcl\npreamp_core\nquit -noprompt\n' > build/layout/draw.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) build/layout/draw.tcl > build/layout/draw.log 2>&1
	test -f $@ || { echo "magic wrote no GDS, see build/layout/draw.log"; exit 1; }
	$(PYTHON_EXE) layout/finish_gds.py $@

# Magic writes every finger as its own transistor (433 PSP instances against the
# schematic's 89), so the runs take the netlist with the fingers merged.
# -D merged= empties the configuration's extracted key, so that signoff writes Magic's own.
build/magic/preamp_core.spice: build/layout/preamp_core.gds $(CORE_CELLS) signoff/preamp_core.toml
	rm -f $@
	$(SIGNOFF) extract -D merged= --to build/magic signoff/preamp_core.toml preamp_core

build/merged/preamp_core.spice: build/magic/preamp_core.spice scripts/merge_fingers.tcl
	mkdir -p build/merged
	tclsh scripts/merge_fingers.tcl $< $@

# The layout plot in doc/, made from the GDS and committed
.PHONY: layout-png
layout-png: build/layout/preamp_core.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< doc/preamp_core_layout.png
