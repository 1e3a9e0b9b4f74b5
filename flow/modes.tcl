set ::gaylux_constraints [file join [file dirname [file normalize [info script]]] constraint.sdc]

# the project's constraints read again for one mode, fast 1 for 400 Mb/s and 0 for 250 Mb/s.
# The clocks in force are deleted first, which also removes the port delays that refer to them,
# since a second read alone would leave them in place
proc gaylux_mode {fast} {
  if {[llength [get_clocks -quiet logic_clock]]} {
    delete_generated_clock [get_clocks logic_clock]
  }
  delete_clock [get_clocks clk]
  set ::gaylux_fast $fast
  read_sdc $::gaylux_constraints
  set_propagated_clock [all_clocks]
}
