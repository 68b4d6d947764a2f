# The slow and fast libraries are never loaded together, so that no clock latency mixes the two.
read_liberty $::env(LOGIC_LIBERTY)
read_db $::env(LOGIC_RESULTS)/6_final.odb
read_sdc $::env(LOGIC_RESULTS)/6_final.sdc
read_spef $::env(LOGIC_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# SLACK
set report $::env(LOGIC_REPORT)
set out [open $report w]
puts $out "corner $::env(LOGIC_CORNER)"
close $out
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report

# ROUTED BLOCK
proc marker_count {category} {
  set count [llength [$category getMarkers]]
  foreach inner [$category getMarkerCategories] {
    incr count [marker_count $inner]
  }
  return $count
}
set drc [[ord::get_db_block] findMarkerCategory DRC]
check_antennas
set out [open $report a]
if {$drc eq "NULL"} {
  puts $out "drc markers missing"
} else {
  puts $out "drc markers [marker_count $drc]"
}
puts $out "antenna violations [ant::antenna_violation_count]"
close $out

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
