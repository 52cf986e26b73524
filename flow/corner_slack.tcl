# WORST SLACK OF EACH CORNER
set report [open $::env(REPORTS_DIR)/6_finish_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "corner $corner"
  puts $report "setup [format %.3f [sta::worst_slack -max -scene $corner]]"
  puts $report "hold [format %.3f [sta::worst_slack -min -scene $corner]]"
}
close $report
