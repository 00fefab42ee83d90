# worst slack of each corner on the routed and extracted block
# A corner with no constrained path reports an infinite slack, which is written as a word so
# that the bench cannot read it as a figure.
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $side]
    if {$slack > 1.0} {
      puts $report "corner $corner $check unconstrained"
    } else {
      puts $report "corner $corner $check [sta::format_time $slack 4]"
    }
  }
}
close $report
