# every timed endpoint at the corner that binds it
foreach {corner delay} {slow max fast min} {
    set report $::env(REPORTS_DIR)/6_corner_$corner.rpt
    report_checks -path_delay $delay -corner $corner -group_path_count 10000 -endpoint_path_count 1 \
        -format end -digits 3 > $report
}
