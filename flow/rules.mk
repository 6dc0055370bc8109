# the qualifier through the kit's stock OpenROAD flow, with violations and slack per corner
.PHONY: flow
flow:
	@mkdir -p $(HOME)
	tclsh flow/flow.tcl
