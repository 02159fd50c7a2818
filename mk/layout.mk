# Drawn preamp core, outside CI until signoff/channel.toml takes its layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout

layout: build/layout/preamp_core.gds

build/layout/preamp_core.gds: layout/preamp_core.tcl layout/finish_gds.py
	mkdir -p build/layout
	rm -f $@
	printf 'drc off\nsource layout/preamp_core.tcl\npreamp_core\nquit -noprompt\n' > build/layout/draw.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) build/layout/draw.tcl > build/layout/draw.log 2>&1
	test -f $@ || { echo "magic wrote no GDS, see build/layout/draw.log"; exit 1; }
	$(PYTHON_EXE) layout/finish_gds.py $@
