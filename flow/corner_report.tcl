# Worst setup and hold slack at each Liberty corner of the routed design, after the flow's
# own extraction, in a form the flow bench reads
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $min_max]
    puts $report [format "%s %s %.4f" $corner $check [sta::time_sta_ui $slack]]
  }
}
close $report
