source [file join [file dirname [file normalize [info script]]] modes.tcl]

# the 250 Mb/s mode on global routing's parasitics, with its changes routed as the flow routes its own
gaylux_mode 0
estimate_parasitics -global_routing
repair_timing -setup -setup_margin $::env(SETUP_SLACK_MARGIN) -verbose
repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -allow_setup_violations -verbose
global_route -start_incremental
detailed_placement
global_route -end_incremental

gaylux_mode 1
estimate_parasitics -global_routing
