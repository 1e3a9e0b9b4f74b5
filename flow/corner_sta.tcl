# the stock flow reports only the worst of its two corners, so each corner is timed
# again here alone, on the flow's final database, SDC and extraction
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set report $::env(REPORT)
set stage $::env(CORNER)
proc heading {title} {
  set out [open $::report a]
  puts $out "\n=========================================================================="
  puts $out "$::stage $title"
  puts $out "--------------------------------------------------------------------------"
  close $out
}
close [open $report w]

# the flow's own constraints, at the clock it repaired for
set period [format %.1f [get_property [get_clocks clk] period]]
heading "report_worst_slack at $period ns"
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report

heading "report_tns at $period ns"
report_tns -digits 4 >> $report

heading "report_checks -path_delay max at $period ns"
report_checks -path_delay max -fields {slew cap input net fanout} -format full_clock_expanded -digits 4 >> $report

heading "report_checks -path_delay min at $period ns"
report_checks -path_delay min -fields {slew cap input net fanout} -format full_clock_expanded -digits 4 >> $report

heading "report_parasitic_annotation"
report_parasitic_annotation -report_unannotated >> $report

# the 250 Mb/s clock, with the project's constraints read again at 4 ns, in sections that
# keep their titles without a period
set ::gaylux_clock_period 4.0
read_sdc [file join [file dirname [file normalize [info script]]] constraint.sdc]
set_propagated_clock [all_clocks]

heading "report_worst_slack"
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report

heading "report_tns"
report_tns -digits 4 >> $report

heading "report_checks -path_delay max"
report_checks -path_delay max -fields {slew cap input net fanout} -format full_clock_expanded -digits 4 >> $report

heading "report_checks -path_delay min"
report_checks -path_delay min -fields {slew cap input net fanout} -format full_clock_expanded -digits 4 >> $report
