# worst slack of each path group at each corner
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]

proc report_heading { report heading } {
  set channel [open $report a]
  puts $channel "== $heading"
  close $channel
}

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    report_heading $report "$corner $check"
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}

report_heading $report "check_setup"
check_setup -verbose >> $report
report_heading $report "end"
