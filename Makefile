# Iriwake build and test
SHELL := /bin/bash
CELLS := iw_bias iw_amp iw_limiter iw_startup iw_squarer
BUILD := build
export HOME ?= /tmp

.PRECIOUS: xschem/%.sym xschem/%.sch

.PHONY: all schematics netlists cosim test unit signoff wake pending clean

all: netlists cosim

# schematics and symbols, typed out from each cell's netlist source
schematics: $(CELLS:%=xschem/%.sch)

xschem/%.sch xschem/%.sym: xschem/src/%.spice xschem/gen_schematic.tcl
	tclsh xschem/gen_schematic.tcl $< xschem

# simulation netlists carry the estimated wire loads, LVS netlists leave them out
netlists: $(CELLS:%=$(BUILD)/xschem/%.spice) $(CELLS:%=$(BUILD)/xschem/lvs/%.spice)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o ../$(@D) -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

$(BUILD)/xschem/lvs/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set lvs_ignore 1; set undo_type memory' \
	    -o ../$(@D) -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)

include rtl/rules.mk
