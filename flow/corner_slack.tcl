# Worst slack at each corner

set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set channel [open $report w]

# Write setup and hold slack for each corner, in ns
foreach corner $::env(CORNERS) {
    foreach {check min_max} {setup -max hold -min} {
        set slack [sta::worst_slack -corner $corner $min_max]
        puts $channel [format "%s %s %.4f" $corner $check $slack]
    }
}
close $channel

# Keep the worst paths of each corner, the clock gate's check included
foreach corner $::env(CORNERS) {
    foreach min_max {max min} {
        report_checks -corner $corner -path_delay $min_max -format full_clock_expanded \
            >> [file join $::env(REPORTS_DIR) 6_corner_paths.rpt]
    }
    report_checks -corner $corner -path_delay min_max -to [get_pins clock_gate/GATE] \
        -format full_clock_expanded >> [file join $::env(REPORTS_DIR) 6_corner_paths.rpt]
}
puts "corner slack: wrote $report"
