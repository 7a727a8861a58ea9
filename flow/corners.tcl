# ---------------------------------------------------------------------------
# corners.tcl  worst endpoint of every path group per corner
# ---------------------------------------------------------------------------

set report $::env(REPORTS_DIR)/6_corners.rpt
set stream [open $report w]
close $stream

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set stream [open $report a]
    puts $stream "== $check $corner"
    close $stream
    report_checks -path_delay $delay -corner $corner -format end -digits 4 >> $report
  }
}
