current_design gaylux_cal

# the flow repairs at 2.5 ns, the clock of the 400 Mb/s mode and the tightest that the logic
# sees; flow/corner_sta.tcl sets ::gaylux_clock_period to time the routed logic at 4 ns as well
set clk_period 2.5
if {[info exists ::gaylux_clock_period]} {
  set clk_period $::gaylux_clock_period
}
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# inputs, a fifth of the period outside
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.2 $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

# outputs into the core
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]

# 5 % derate, one command for each side since OpenSTA takes one factor per command
set_timing_derate -early 0.95
set_timing_derate -late 1.05
