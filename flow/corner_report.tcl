# worst slack and power at each corner, one block a corner
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  set channel [open $corner_report a]
  puts $channel "corner $corner"
  puts $channel [format "worst slack max %.4f" [sta::worst_slack -max -corner $corner]]
  puts $channel [format "worst slack min %.4f" [sta::worst_slack -min -corner $corner]]
  close $channel
  report_power -corner $corner -digits 4 >> $corner_report
}
