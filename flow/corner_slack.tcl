# Setup and hold paths of each corner after routing, one section each, for tools/logic_run.py
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
file delete -force $report
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set fd [open $report a]
    puts $fd "==== corner $corner $check"
    close $fd
    report_checks -scenes $corner -path_delay $delay -format full_clock_expanded \
      -fields {slew cap input net fanout} -digits 4 >> $report
  }
}
