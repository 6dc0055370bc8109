# whole-circuit sweeps and the Re(Zpin) curves, outside CI (doc/sweeps.md)
SWEEPS := benches/sweeps/sweeps.toml
SWEEP_CORNERS := typical slow
SWEEP_GAPS := 50n,100n,200n,500n,1u,3u,10u
# Each whole-circuit run takes minutes of one core, so no more than two run at once.
SWEEP_JOBS := 2
SUPPLY_typical := 1.8
SUPPLY_slow := 1.62
SUPPLY_fast := 1.98

.PHONY: sweeps sweep-enable-gap sweep-disable-phase sweep-supply-dip

sweeps: sweep-enable-gap sweep-disable-phase sweep-supply-dip

sweep-enable-gap: $(SWEEP_CORNERS:%=sweep-enable-gap-%)

sweep-disable-phase: $(SWEEP_CORNERS:%=sweep-disable-phase-%)

sweep-enable-gap-%: all
	signoff sim $(SWEEPS) gap --corner $* --at gap=$(SWEEP_GAPS) -j $(SWEEP_JOBS) \
	    --out $(BUILD)/sweeps/gap_$*

# The lock run finds a CLKRAW edge after READY and the period before it, and the 16 EN falls
# are placed in equal steps from that edge.
sweep-disable-phase-%: all
	signoff sim $(SWEEPS) lock --corner $* --out $(BUILD)/sweeps/lock_$*
	tclsh benches/sweeps/measure_sweeps.tcl points \
	    $(BUILD)/sweeps/lock_$*/spec/lock/$*/lock.txt $(SUPPLY_$*) > $(BUILD)/sweeps/falls_$*.txt
	signoff sim $(SWEEPS) phase --corner $* --at fall=$$(cat $(BUILD)/sweeps/falls_$*.txt) \
	    -j $(SWEEP_JOBS) --out $(BUILD)/sweeps/phase_$*

# a 150 mV dip for 2 us while running, from each corner's supply and from 1.62 V hot
DIP_CORNERS := slow,typical,fast,ss_hot_low_supply,ff_hot_low_supply

sweep-supply-dip: all
	signoff sim $(SWEEPS) dip --corner $(DIP_CORNERS) -j $(SWEEP_JOBS) --out $(BUILD)/sweeps/dip

# Re(Zpin) and Im(Zpin) from 1 to 10 MHz at the three corners, on the extracted core
ZPIN_CORNERS := typical slow fast

doc/zpin_corners.png: doc/plot_zpin.tcl benches/sweeps/zpin_curve.sp | all
	signoff sim $(SWEEPS) zpin_curve --corner typical,slow,fast -j $(SWEEP_JOBS) \
	    --out $(BUILD)/sweeps/zpin_curve
	tclsh doc/plot_zpin.tcl $@ \
	    $(foreach corner,$(ZPIN_CORNERS),$(corner)=$(BUILD)/sweeps/zpin_curve/spec/zpin_curve/$(corner)/zpin_curve.txt)
