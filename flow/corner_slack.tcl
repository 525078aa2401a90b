# Worst slack at each corner

# Write each corner's setup and hold slack to four decimals, in the sections of the flow's own report. That
# report gives only the worst setup slack of both corners, to two decimals, where -0.004 ns reads as -0.00.
set path $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $path w]
foreach corner $::env(CORNERS) {
  set report [open $path a]
  puts $report "\n=========================================================================="
  puts $report "$corner report_worst_slack"
  puts $report "--------------------------------------------------------------------------"
  foreach side {max min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $side]
    puts $report "worst slack $side [sta::format_time $slack 4]"
  }
  close $report
}
