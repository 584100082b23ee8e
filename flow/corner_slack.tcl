# Worst endpoint of every path group, a section for each corner and check
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $report
foreach scene $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set out [open $report a]
    puts $out "==== $scene $check"
    close $out
    report_checks -path_delay $delay -scenes $scene -group_path_count 1 -format end -digits 3 >> $report
  }
}
