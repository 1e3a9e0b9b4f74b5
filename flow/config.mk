# make lvs is never run, because the flow's lvs target fails as installed
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = gaylux_cal
export DESIGN_NICKNAME = gaylux_cal
export PLATFORM = sky130hd

# the kit cells of the clock divider and the clock gate are instantiated by name and stay Liberty cells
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

# clock tree synthesis builds the gated clock's tree alone. Left to itself it gives the divider's
# flop and the clock mux a tree each from clk and from the divider, balanced with delay buffers, which
# put 1.2 ns more latency ahead of the gate
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets gated_clock

# the stock repair sees only the 400 Mb/s mode of flow/constraint.sdc, where the registers have 5 ns.
# The 4 ns clock of the 250 Mb/s mode is the tighter for them, so the scripts after clock tree
# synthesis and after global routing repair that mode as well. The first also runs the hold repair
# again with setup violations allowed, as the flow's own session of both corners reports setup
# violations in the 400 Mb/s mode that neither corner alone has
export POST_CTS_TCL = $(FLOW_DIR)cts_hold.tcl
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)grt_repair.tcl

# floorplan
# 30 % before repair is about 40 % after, and routes clean in four iterations
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
