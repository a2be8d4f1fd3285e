# ----------------------------------------------------------------------------
# corner_slack.tcl  worst slack of each path group at each corner
# ----------------------------------------------------------------------------

set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $slack_report w]

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set stream [open $slack_report a]
        puts $stream "corner $corner $check"
        close $stream
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $slack_report
    }
}
