RECORD_BUILD := build/record

.PHONY: crossings mismatch

# records too long for CI, committed with their results
crossings: build layout
	rm -rf $(RECORD_BUILD)/crossings
	tclsh record/record.tcl crossings $(RECORD_BUILD)/crossings record/crossings.md

mismatch: build layout
	rm -rf $(RECORD_BUILD)/mismatch
	tclsh record/record.tcl mismatch $(RECORD_BUILD)/mismatch record/mismatch.md
