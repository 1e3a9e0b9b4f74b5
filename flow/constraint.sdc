current_design gaylux_cal

# the flow repairs in the 400 Mb/s mode; flow/corner_sta.tcl sets ::gaylux_fast to 0 to time
# the routed logic in the 250 Mb/s mode as well, and flow/cts_hold.tcl repairs that mode too
set fast 1
if {[info exists ::gaylux_fast]} {
  set fast $::gaylux_fast
}
set_case_analysis $fast [get_ports fast]

# clocks
# in the 400 Mb/s mode the logic runs on CLK divided by two, and its ports are timed against
# the divider's clock
if {$fast} {
  set clk_period 2.5
  set logic_period [expr {2 * $clk_period}]
  create_clock -name clk -period $clk_period [get_ports clk]
  create_generated_clock -name logic_clock -source [get_ports clk] -divide_by 2 [get_pins divider/Q]
  set port_clock logic_clock
} else {
  set clk_period 4.0
  set logic_period $clk_period
  create_clock -name clk -period $clk_period [get_ports clk]
  set port_clock clk
}
set_clock_uncertainty 0.1 [all_clocks]

# inputs, a fifth of the logic's period outside
set inputs [all_inputs -no_clocks]
set_input_delay -clock $port_clock -max [expr {0.2 * $logic_period}] $inputs
set_input_delay -clock $port_clock -min 0.2 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# outputs into the core
set_output_delay -clock $port_clock -max [expr {0.2 * $logic_period}] [all_outputs]
set_output_delay -clock $port_clock -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]

# 5 % derate, one command for each side since OpenSTA takes one factor per command
set_timing_derate -early 0.95
set_timing_derate -late 1.05
