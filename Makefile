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

# The extracted run is the longest, so it takes seven eighths of the cores, and the other three
# configurations run beside it at a lower priority on three eighths. They take what the extracted
# run leaves idle, most of all in its fault stage, where each fault runs on one core. Every
# configuration runs, its log is printed whole once both sides are done, and any failure fails
# the target.
CORES := $(shell nproc)
EXTRACTED_CORES := $(shell echo $$(( $(CORES) * 7 / 8 > 0 ? $(CORES) * 7 / 8 : 1 )))
OTHER_CORES := $(shell echo $$(( $(CORES) * 3 / 8 > 0 ? $(CORES) * 3 / 8 : 1 )))
CHECK_LOGS := build/check

check: build layout
	rm -rf $(CHECK_LOGS) && mkdir -p $(CHECK_LOGS)
	status=0; \
	$(SIGNOFF) run $(CONFIG) -j $(EXTRACTED_CORES) > $(CHECK_LOGS)/extracted.log 2>&1 & extracted=$$!; \
	( other=0; \
	  nice -n 10 $(SIGNOFF) run $(CONFIG) $(SCHEMATIC_VIEW) -j $(OTHER_CORES) > $(CHECK_LOGS)/schematic.log 2>&1 || other=1; \
	  nice -n 10 $(SIGNOFF) run signoff/ota.toml -j $(OTHER_CORES) > $(CHECK_LOGS)/ota.log 2>&1 || other=1; \
	  nice -n 10 $(SIGNOFF) run signoff/cds_caps.toml -j $(OTHER_CORES) > $(CHECK_LOGS)/cds_caps.log 2>&1 || other=1; \
	  exit $$other ) & others=$$!; \
	wait $$extracted || status=1; \
	wait $$others || status=1; \
	for name in extracted schematic ota cds_caps; do cat $(CHECK_LOGS)/$$name.log; done; \
	exit $$status

# the datasheet and the README's results table, from the runs that check leaves
datasheet:
	tclsh doc/datasheet.tcl build/signoff doc/datasheet.md.in doc/datasheet.md README.md

clean:
	rm -rf build
