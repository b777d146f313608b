# Tests of the flow's report reading and its start checks

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass}

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root flow report.tcl]
set cases [file join $here cases]

# Run the flow script with FLOW_HOME set to a case
proc run_flow {flow_home} {
    global root
    set saved [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : ""}]
    set ::env(FLOW_HOME) $flow_home
    set code [catch {exec [info nameofexecutable] [file join $root flow run.tcl] [makeDirectory flow_work] 2>@1} output]
    set ::env(FLOW_HOME) $saved
    return [list $code $output]
}

test flow-slack-corners {each corner's setup and hold slack, signs kept} -body {
    list [flow::corner_slack [file join $cases flow_corner_slack.rpt] slow] \
        [flow::corner_slack [file join $cases flow_corner_slack.rpt] fast]
} -result {{398.1729 0.5512} {399.1331 -0.1157}}

test flow-worst-orders {the worst slack is found in either order} -body {
    list [flow::worst {0.5512 398.1729}] [flow::worst {398.1729 0.5512}] [flow::worst {399.1331 -0.1157}]
} -result {0.5512 0.5512 -0.1157}

test flow-slack-garbled {a garbled slack line fails} -body {
    flow::corner_slack [file join $cases flow_corner_slack_garbled.rpt] slow
} -returnCodes error -match glob -result {*unreadable line*}

test flow-slack-no-corner {a corner missing from the report fails} -body {
    flow::corner_slack [file join $cases flow_corner_slack_one_corner.rpt] fast
} -returnCodes error -match glob -result {*no setup slack for corner fast*}

test flow-slack-missing {a missing report fails} -body {
    flow::corner_slack [file join $cases no_such_report.rpt] slow
} -returnCodes error -match glob -result {*missing report*}

test flow-metric {a metric is read, the last of two writes winning} -body {
    list [flow::metric [file join $cases flow_route.json] detailedroute__route__drc_errors] \
        [flow::metric [file join $cases flow_route.json] detailedroute__antenna__violating__nets]
} -result {7 2}

test flow-metric-missing {a metric that the report lacks fails} -body {
    flow::metric [file join $cases flow_route.json] finish__timing__drv__max_slew
} -returnCodes error -match glob -result {*not found*}

test flow-metric-garbled {a metric that is not a number fails} -body {
    flow::metric [file join $cases flow_route.json] detailedroute__flow__warnings__count:DRT-0349
} -returnCodes error -match glob -result {*not a number*}

test flow-no-platform {the flow stops when the platform is missing} -body {
    set folder [makeDirectory flow_home_empty]
    set channel [open [file join $folder Makefile] w]
    close $channel
    lassign [run_flow $folder] code output
    list $code [string match "*platform ihp-sg13g2 is missing*" $output]
} -result {1 1}

test flow-no-liberty {the flow stops when a Liberty file is missing} -body {
    lassign [run_flow [file join $cases flow_no_liberty]] code output
    list $code [string match "*Liberty file missing*sg13g2_stdcell_slow_1p08V_125C.lib*" $output]
} -result {1 1}

test flow-no-flow {the flow stops when FLOW_HOME names no flow} -body {
    lassign [run_flow [file join $cases no_such_flow]] code output
    list $code [string match "*the stock flow is missing*" $output]
} -result {1 1}

cleanupTests
