SIGNOFF ?= signoff
CONFIG := signoff/readout.toml

.PHONY: all build readout test test-units check clean

all: build

include mk/sequencer.mk
include mk/sizing.mk
include mk/layout.mk

build: seq

# the whole channel at the typical corner
readout: build
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

test-units: build test-seq test-sizing test-layout
	tclsh tests/bench/test_loopgain.tcl

test: test-units check

check: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
