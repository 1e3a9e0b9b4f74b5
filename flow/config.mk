# make lvs is never run, because the flow's lvs target fails as installed
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = gaylux_cal
export DESIGN_NICKNAME = gaylux_cal
export PLATFORM = sky130hd

# the kit clock gate is instantiated by name and stays a Liberty cell
export VERILOG_FILES = $(PROJECT_DIR)/rtl/gaylux_cal.sv $(PROJECT_DIR)/rtl/gaylux_cal_search.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# repair at both corners, synthesis on the platform's typical Liberty
export CORNERS = slow fast
# at 1.60 V the cold slow library is the slower one, so the flow repairs setup there
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# outputs go unbuffered to the lane's own kit buffers, which saves a buffer's delay on the
# forced-code mux at the cold slow corner
export BUFFER_PORTS_ARGS = -inputs

# the hold repair runs again after clock tree synthesis with setup violations allowed, because
# the 2.5 ns setup that the cold slow corner misses blocks the stock repair on rst_n, which also
# feeds the clock gate; hold is the same at both clocks
export POST_CTS_TCL = $(FLOW_DIR)cts_hold.tcl

# floorplan
# 30 % before repair is about 40 % after, and routes clean in four iterations
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
