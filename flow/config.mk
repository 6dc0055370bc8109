# iw_qualifier on the kit's stock ORFS flow (sky130hd)
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
IRIWAKE := $(abspath $(FLOW_DIR)..)
CELL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = iw_qualifier
export DESIGN_NICKNAME = iw_qualifier
export PLATFORM = sky130hd

export VERILOG_FILES = $(IRIWAKE)/rtl/iw_qualifier.sv
export SDC_FILE = $(FLOW_DIR)iw_qualifier.sdc

# The synthesiser finds no period in an SDC that keeps it in a variable, so it is given here.
export ABC_CLOCK_PERIOD_IN_PS = 250000

# timing and repair at both ends
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Port buffering picks a delay cell (clkdlybuf4s15_1) by default, and the resizer leaves the
# ports' buffers alone where CLK and READY carry the clock, so 0.1 pF gave 1.5 ns edges at slow.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5
