# Worst endpoints of each corner

foreach corner $::env(CORNERS) {
  set report $::env(REPORTS_DIR)/6_finish_$corner.rpt
  set channel [open $report w]
  puts $channel "corner $corner"
  close $channel

  foreach delay {max min} {
    set channel [open $report a]
    puts $channel "\nreport_checks -path_delay $delay"
    close $channel
    report_checks -scenes $corner -path_delay $delay -group_path_count 1 -format end \
      -digits 4 -no_line_splits >> $report
  }
}
