# Iriwake build and test
SHELL := /bin/bash
CELLS := iw_bias iw_amp iw_limiter iw_startup iw_squarer
BUILD := build
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
# xschem and the benches read the kit's place from the environment
export PDK_ROOT PDK
export HOME ?= /tmp

.PHONY: setup all netlists cosim layout test unit signoff wake pending crossings projection logic-model clean

all: netlists cosim layout

# Debian packages that are missing (the plots' gnuplot among them)
setup:
	bash scripts/setup.sh

# simulation netlists carry the estimated wire loads, LVS netlists leave them out
netlists: $(CELLS:%=$(BUILD)/xschem/%.spice) $(CELLS:%=$(BUILD)/xschem/lvs/%.spice) \
    $(BUILD)/xschem/iw_core.spice $(BUILD)/xschem/lvs/iw_core.spice

# the core: its hand-written level with the four leaves below it
CORE_CELLS := iw_bias iw_amp iw_limiter iw_startup

$(BUILD)/xschem/iw_core.spice: spice/iw_core.spice $(CORE_CELLS:%=$(BUILD)/xschem/%.spice)
	cat $^ > $@

$(BUILD)/xschem/lvs/iw_core.spice: spice/iw_core.spice $(CORE_CELLS:%=$(BUILD)/xschem/lvs/%.spice)
	cat $^ > $@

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

# layout: each core cell from its Magic script, then the core placed and wired from them
LAYOUT_CELLS := $(foreach cell,$(CORE_CELLS),$(if $(wildcard layout/$(cell).tcl),$(cell)))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds) $(if $(filter 4,$(words $(LAYOUT_CELLS))),$(BUILD)/layout/iw_core.gds)

$(BUILD)/layout/iw_core.gds: $(CORE_CELLS:%=$(BUILD)/layout/%.gds)

# Magic reads standard input after a script error and exits 0, so the GDS is checked for
$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $(@D)/$*.mag $@
	cd $(@D) && $(MAGIC) $(CURDIR)/$< </dev/null >$*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -f $@ || { tail -20 $(@D)/$*.log; echo "no GDS from $<"; exit 1; }

# the core's layout for the datasheet
doc/iw_core_layout.png: $(BUILD)/layout/iw_core.gds doc/plot_layout.py
	klayout -zz -rd gds=$< -rd png=$@ -r doc/plot_layout.py

# sign-off on every configuration, then the open items
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

unit:
	tclsh tests/unit/all.tcl

# The configurations run side by side, so that the short ones fill the cores that the long one
# leaves idle at its end. Each log is printed whole once all have ended, with the CPU time of the
# run (every simulation and tool below it included).
signoff: all
	@mkdir -p $(BUILD)/logs; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( TIMEFORMAT="signoff run $$config: %0R s, %0U s user and %0S s system CPU"; \
	      { time signoff run $$config -j $(JOBS); } > $(BUILD)/logs/$$name.log 2>&1; \
	      echo $$? > $(BUILD)/logs/$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    cat $(BUILD)/logs/$$name.log; \
	    [ "$$(cat $(BUILD)/logs/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: setup all unit qualifier-check signoff pending

# the whole circuit from enable at the typical corner, with a plot of XTAL, D and CLK
wake: setup all
	signoff sim signoff/iriwake.toml wake --corner typical --samples 0
	tclsh doc/plot_wake.tcl $(BUILD)/signoff/iriwake.sim.wake/spec/wake/typical/wake.txt doc/wake_typical.png

# each block's shortest bench at the specification's crossings, outside CI (doc/crossings.md)
CROSSINGS := slow_cold,ss_hot,ff_cold,fast_hot_low_supply,ss_passives_low,ff_passives_high

crossings: all
	signoff sim benches/crossings/crossings.toml zpin kick trip refstart refloop squarer \
	    --corner $(CROSSINGS) -j $(JOBS) --out $(BUILD)/crossings

# the real-crystal projection at 5 and 30 pF and the three corners on the extracted core, with its
# plot (doc/model.md); CI runs the same bench and prints the same figures
projection: all
	signoff sim signoff/iriwake.toml model --corner typical,slow,fast \
	    --samples 0 -j 3 --out $(BUILD)/projection
	tclsh doc/plot_real_crystal.tcl $(BUILD)/projection doc/real_crystal.png

# the logic bench's model parameters, written from a model-bench run at typical on the extracted core
logic-model: all
	signoff sim signoff/iriwake.toml model --corner typical --samples 0 --out $(BUILD)/logic-model
	tclsh benches/logic/model_parameters.tcl $(BUILD)/logic-model benches/logic/model_typical.svh

clean:
	rm -rf $(BUILD)

include rtl/rules.mk
include benches/sweeps/rules.mk
include flow/rules.mk
