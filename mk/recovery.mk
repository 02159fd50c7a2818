# Overload recovery of the preamp, run by hand outside CI:
#   make recovery
# A 10 mV, 1 ms electrode step at tt, ss_cold and ff_hot from the settled operating
# point; scripts/recovery.tcl prints the time from the step's end until out stays
# within 10 mV and within 1 mV of its level before the step. The specification has
# no row for it, so the target prints figures and judges none; a run that gives no
# figure makes the target fail.

RECOVERY_CONFIG := sweeps/recovery.toml
RECOVERY_DIR := build/recovery
RECOVERY_CORNERS ?= tt,ss_cold,ff_hot
RECOVERY_JOBS ?= 3

.PHONY: recovery

recovery: deps extract
	rm -rf $(RECOVERY_DIR)
	@mkdir -p $(RECOVERY_DIR)
	@TIMEFORMAT='cpu = %U s user, %S s system, wall %R s'; \
	{ time $(SIGNOFF) sim $(RECOVERY_CONFIG) preamp_recovery --corner $(RECOVERY_CORNERS) \
	    --samples 0 -j $(RECOVERY_JOBS) --out $(RECOVERY_DIR)/runs; } > $(RECOVERY_DIR)/log.txt 2>&1; \
	status=$$?; cat $(RECOVERY_DIR)/log.txt; \
	for corner in $$(echo $(RECOVERY_CORNERS) | tr , ' '); do \
	  line=$$(grep "^preamp_recovery $$corner: .*recovery_1mv_ms=" $(RECOVERY_DIR)/log.txt); \
	  if [ -n "$$line" ]; then echo "$$line"; \
	  else echo "recovery: no figures at $$corner"; status=1; fi; \
	done; exit $$status
