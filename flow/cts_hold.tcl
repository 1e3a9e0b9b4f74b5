source [file join [file dirname [file normalize [info script]]] modes.tcl]

repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -allow_setup_violations -verbose

# the 250 Mb/s mode
# the flow's own repair sees only the 400 Mb/s mode, where the registers have 5 ns, so the 4 ns
# clock of the 250 Mb/s mode is repaired here and again after global routing
gaylux_mode 0
estimate_parasitics -placement
repair_timing -setup -setup_margin $::env(SETUP_SLACK_MARGIN) -verbose
repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -allow_setup_violations -verbose

gaylux_mode 1
estimate_parasitics -placement
detailed_placement
check_placement -verbose
