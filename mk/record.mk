RECORD_BUILD := build/record
COLUMNS := 256
FPN_RECORD := record/fpn.md

.PHONY: crossings mismatch ramp fpn runtime leakage bias-shares

# records too long for CI, committed with their results
crossings: build layout
	rm -rf $(RECORD_BUILD)/crossings
	tclsh record/record.tcl crossings $(RECORD_BUILD)/crossings record/crossings.md

mismatch: build layout
	rm -rf $(RECORD_BUILD)/mismatch
	tclsh record/record.tcl mismatch $(RECORD_BUILD)/mismatch record/mismatch.md

ramp: build layout
	rm -rf $(RECORD_BUILD)/ramp
	tclsh record/model.tcl ramp $(RECORD_BUILD)/ramp record/ramp.md

# takes the tt parameters of the last ramp run; a trial such as COLUMNS=8 needs its own FPN_RECORD
fpn: build layout
	rm -rf $(RECORD_BUILD)/fpn_$(COLUMNS)
	tclsh record/model.tcl fpn $(RECORD_BUILD)/fpn_$(COLUMNS) $(FPN_RECORD) $(COLUMNS)

# CPU-seconds by bench of the runs that check leaves
runtime:
	tclsh record/runtime.tcl $(wildcard build/signoff/*/spec build/signoff/*/faults)

# schematic view alone, since the extracted netlists rename the devices
leakage:
	rm -rf $(RECORD_BUILD)/leakage
	tclsh record/leakage.tcl $(RECORD_BUILD)/leakage record/leakage.md

bias-shares:
	rm -rf $(RECORD_BUILD)/shares
	tclsh record/shares.tcl $(RECORD_BUILD)/shares record/bias_shares.md
