# the stock reports give one worst slack over both corners
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $report

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set stream [open $report a]
    puts $stream "corner $corner $delay"
    close $stream
    report_checks -path_delay $delay -scenes $corner -digits 4 >> $report
  }
}

# clock gate enable checks
set gates $::env(REPORTS_DIR)/6_gate_enables.rpt
file delete $gates
foreach corner $::env(CORNERS) {
  set stream [open $gates a]
  puts $stream "corner $corner"
  close $stream
  report_checks -path_delay min_max -scenes $corner -to [get_pins -hierarchical *.gate/GATE] \
    -format end -group_path_count 20 -digits 3 >> $gates
}
