# worst paths at each corner, after extraction
set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set section [open $corner_report a]
    puts $section "==== corner $corner $check"
    close $section
    report_checks -path_delay $delay -scenes $corner -sort_by_slack \
      -format full_clock_expanded -digits 4 >> $corner_report
  }
}
