# clockgen run time, outside CI
# The test deck's first 20 us at tt, vtest 0, with the clockgen of one commit
# (old) and the working tree's cell or that of a second commit (new). Both ngspice
# runs start together, and each prints its CPU seconds and accepted time points:
#   make clockgen-speed CLOCKGEN_NEW_COMMIT=6d236a6

CLOCKGEN_SPEED_DIR := build/clockgen_speed
CLOCKGEN_OLD_COMMIT ?= ae3aec1
CLOCKGEN_NEW_COMMIT ?=

.PHONY: clockgen-speed

clockgen-speed: deps rtl extract
	rm -rf $(CLOCKGEN_SPEED_DIR)
	@mkdir -p $(CLOCKGEN_SPEED_DIR)
	git show $(CLOCKGEN_OLD_COMMIT):cells/clockgen.spice > $(CLOCKGEN_SPEED_DIR)/clockgen_old.spice
	$(if $(CLOCKGEN_NEW_COMMIT),git show $(CLOCKGEN_NEW_COMMIT):cells/clockgen.spice,cat cells/clockgen.spice) \
	  > $(CLOCKGEN_SPEED_DIR)/clockgen_new.spice
	$(SIGNOFF) sim sweeps/clockgen_speed.toml clockgen_speed --corner tt --samples 0 \
	  --at vtest=0.0 -j 1 --out $(CLOCKGEN_SPEED_DIR)/run
