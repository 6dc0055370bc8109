# Iriwake build and test
SHELL := /bin/bash
CELLS := iw_bias iw_amp iw_limiter iw_startup iw_squarer
BUILD := build
export HOME ?= /tmp

.PHONY: all netlists cosim test unit signoff wake pending clean

all: netlists cosim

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

# sign-off on every configuration, then the open items
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= 8

unit:
	tclsh tests/unit/all.tcl

signoff: all
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config -j $(JOBS) || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: all unit qualifier-check signoff pending

# the whole circuit from enable at the typical corner, with a plot of XTAL, D and CLK
wake: all
	signoff sim signoff/iriwake.toml wake --corner typical
	tclsh doc/plot_wake.tcl $(BUILD)/signoff/iriwake.sim.wake/spec/wake/typical/wake.txt doc/wake_typical.png

clean:
	rm -rf $(BUILD)

include rtl/rules.mk
