# WORST SLACK AT EACH CORNER
# Max checks include recovery and min checks removal.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    puts $report "setup_slack_${corner}_ns [worst_slack -max -corner $corner]"
    puts $report "hold_slack_${corner}_ns [worst_slack -min -corner $corner]"
}
close $report

# MAXIMUM CAPACITANCE AND SLEW VIOLATIONS AT EACH CORNER
# Each check's violators go to a report of their own and are counted there. The worst pin of
# both checks, met or not, goes to a third report, which shows that the checks ran.
set report [open $::env(REPORTS_DIR)/6_electrical.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check name} {-max_capacitance cap -max_slew slew} {
        set path $::env(REPORTS_DIR)/6_max_${name}_${corner}.rpt
        report_check_types -scenes $corner $check -violators > $path
        set file [open $path]
        set count [regexp -all -line {\(VIOLATED\)} [read $file]]
        close $file
        puts $report "max_${name}_violations_${corner} $count"
    }
    report_check_types -scenes $corner -max_capacitance -max_slew -verbose \
        > $::env(REPORTS_DIR)/6_max_worst_${corner}.rpt
}
close $report

foreach corner $::env(CORNERS) {
    foreach check {max min} {
        report_checks -path_delay $check -corner $corner -format full_clock_expanded \
            > $::env(REPORTS_DIR)/6_paths_${corner}_${check}.rpt
    }
}
