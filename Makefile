# jonneuromod build, tests and sign-off

SHELL := /bin/bash
CONFIG := signoff/channel.toml
SIGNOFF := signoff

.PHONY: all deps rtl test record signoff pending clean

all: rtl model

# Debian packages that the scripts and benches use
deps:
	@command -v tclsh >/dev/null && echo 'package require math::fourier' | tclsh >/dev/null 2>&1 \
	  || { apt-get update && apt-get install -y tcl tcllib; }
	@for tool in ngspice iverilog vvp magic $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

include mk/rtl.mk
include mk/model.mk
include mk/plots.mk
include mk/crossings.mk
include mk/recovery.mk
include mk/layout.mk
include mk/clockgen.mk

# Measurement scripts and logic
test: deps rtl model
	tclsh tests/run.tcl

# Recording at the typical corner
record: deps rtl extract
	$(SIGNOFF) sim $(CONFIG) record --corner tt

signoff: deps rtl extract
	$(SIGNOFF) run $(CONFIG)

pending:
	@grep -vE '^\s*(#|$$)' signoff/pending || true

clean:
	rm -rf build
