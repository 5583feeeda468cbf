.PHONY: flow

flow:
	tclsh benches/flow.tcl
