# Worst slack at each corner

set path [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set handle [open $path w]
close $handle

# Append the worst slack of each path group, corner by corner
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set handle [open $path a]
        puts $handle "corner $corner $check"
        close $handle
        report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $path
    }
}
