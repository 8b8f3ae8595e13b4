# Worst path of each check at each corner, on the extracted parasitics
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete -force $report

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set file [open $report a]
        puts $file "== $check $corner"
        close $file
        report_checks -scenes $corner -path_delay $delay -digits 3 \
            -format full_clock_expanded >> $report
    }
}
