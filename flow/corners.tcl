# POST_FINAL_REPORT_TCL: worst slack of each path group at each corner on the extracted parasitics,
# for lovat/counter_flow.py
set corners_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corners_report w]
foreach corner $::env(CORNERS) {
  foreach check {max min} {
    set out [open $corners_report a]
    puts $out "scene $corner $check"
    close $out
    report_checks -path_delay $check -scenes $corner -format slack_only -digits 4 >> $corners_report
  }
}
