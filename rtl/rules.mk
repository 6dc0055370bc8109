# qualifier library for d_cosim (ngspice vlnggen and Verilator)
COSIM := $(BUILD)/cosim
QUALIFIER_RTL := rtl/iw_qualifier.sv rtl/iw_qualifier_cosim.v

# the kit's functional view of its cells (the clock gate), for Icarus and Verilator
CELL_VERILOG := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/verilog
CELL_SIM := $(CELL_VERILOG)/primitives.v $(CELL_VERILOG)/sky130_fd_sc_hd.v
CELL_DEFINES := -DFUNCTIONAL -DUNIT_DELAY=

cosim: $(COSIM)/iw_qualifier.so

# vlnggen names its library after the wrapper and refuses a folder that holds an inputs.h,
# so it runs in the build folder and its output is renamed. It exits 0 on a failed build,
# so the library is checked for.
$(COSIM)/iw_qualifier.so: $(QUALIFIER_RTL) rtl/cells.vlt
	@mkdir -p $(@D) $(HOME)
	rm -f $(@D)/iw_qualifier_cosim.so $@
	cd $(@D) && ngspice vlnggen -- -Wall $(CELL_DEFINES) -I$(CURDIR)/rtl --top-module iw_qualifier_cosim \
	    $(CURDIR)/rtl/iw_qualifier_cosim.v $(CURDIR)/rtl/cells.vlt $(CELL_SIM)
	@test -f $(@D)/iw_qualifier_cosim.so || { echo "vlnggen wrote no library"; exit 1; }
	mv $(@D)/iw_qualifier_cosim.so $@

# qualifier self-check in Icarus
.PHONY: qualifier-check
qualifier-check: $(BUILD)/logic/iw_qualifier_tb.vvp
	vvp -n $< | tee $(BUILD)/logic/iw_qualifier_tb.log
	@grep -q '^failures = 0$$' $(BUILD)/logic/iw_qualifier_tb.log

$(BUILD)/logic/iw_qualifier_tb.vvp: rtl/iw_qualifier.sv benches/blocks/iw_qualifier_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale $(CELL_DEFINES) -o $@ $^ $(CELL_SIM)
