SIGNOFF ?= signoff
CONFIG := signoff/readout.toml

.PHONY: all build readout test test-units check clean datasheet

all: build

include mk/sequencer.mk
include mk/sizing.mk
include mk/layout.mk
include mk/record.mk
include mk/flow.mk
include mk/plots.mk

build: seq

# the whole channel at the typical corner
readout: build layout
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

test-units: build test-seq test-sizing test-layout layout-rules layout-ratio
	tclsh tests/bench/test_loopgain.tcl
	tclsh tests/bench/test_stab.tcl
	tclsh tests/bench/test_slow_part.tcl
	tclsh tests/model/test_params.tcl
	tclsh tests/record/test_runtime.tcl
	tclsh tests/record/test_record.tcl

test: test-units check

SCHEMATIC_VIEW := -D view=schematic -D ota_layout= -D caps_layout= -D parasitics=

# every configuration runs, and the first failure is reported at the end
check: build layout
	status=0; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	$(SIGNOFF) run $(CONFIG) $(SCHEMATIC_VIEW) || status=1; \
	$(SIGNOFF) run signoff/ota.toml || status=1; \
	$(SIGNOFF) run signoff/cds_caps.toml || status=1; \
	exit $$status

# the datasheet and the README's results table, from the runs that check leaves
datasheet:
	tclsh doc/datasheet.tcl build/signoff doc/datasheet.md.in doc/datasheet.md README.md

clean:
	rm -rf build
