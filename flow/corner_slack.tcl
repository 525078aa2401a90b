# Worst slack at each corner

# Write each corner's setup and hold slack to four decimals, in the sections of the flow's own report. That
# report gives only the worst of both corners, to two decimals, where -0.004 ns would read as -0.00.
set path $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $path w]
foreach corner $::env(CORNERS) {
  set report [open $path a]
  puts $report "\n=========================================================================="
  puts $report "$corner report_worst_slack"
  puts $report "--------------------------------------------------------------------------"
  close $report
  report_worst_slack -corner $corner -digits 4 >> $path
}
