# WORST SLACK AT EACH CORNER
# Max checks include recovery and min checks removal.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    puts $report "setup_slack_${corner}_ns [worst_slack -max -corner $corner]"
    puts $report "hold_slack_${corner}_ns [worst_slack -min -corner $corner]"
}
close $report

foreach corner $::env(CORNERS) {
    foreach check {max min} {
        report_checks -path_delay $check -corner $corner -format full_clock_expanded \
            > $::env(REPORTS_DIR)/6_paths_${corner}_${check}.rpt
    }
}
