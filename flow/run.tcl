# rb_ctrl through the stock flow

set root     [file normalize [file join [file dirname [info script]] ..]]
set platform ihp-sg13g2
set corners  {slow fast}
set liberty  {
    sg13g2_stdcell_slow_1p08V_125C.lib
    sg13g2_stdcell_fast_1p32V_m40C.lib
    sg13g2_stdcell_typ_1p20V_25C.lib
}
source [file join $root flow report.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# Take the work folder from the command line or signoff
if {[llength $argv] > 1} {
    fail "usage: tclsh flow/run.tcl ?WORK_FOLDER?"
}
if {[llength $argv] == 1} {
    set work [lindex $argv 0]
} elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file join $::env(SIGNOFF_DIR) orfs]
} else {
    set work [file join $root build flow]
}
set work [file normalize $work]

# Check the flow, the platform and its Liberty before starting
if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
    fail "FLOW_HOME is not set (it must name the stock flow's folder)"
}
set flow_home $::env(FLOW_HOME)
if {![file isfile [file join $flow_home Makefile]]} {
    fail "the stock flow is missing: no Makefile in $flow_home"
}
set platform_folder [file join $flow_home platforms $platform]
if {![file isfile [file join $platform_folder config.mk]]} {
    fail "platform $platform is missing: no config.mk in $platform_folder"
}
foreach name $liberty {
    set path [file join $platform_folder lib $name]
    if {![file isfile $path]} {
        fail "Liberty file missing for platform $platform: $path"
    }
}
foreach tool {make yosys openroad} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

# Run the flow from a clean work folder
file delete -force $work
file mkdir $work
set log [file join $work flow.log]
puts "flow: running the stock flow on $platform, log in $log"
set start [clock milliseconds]
set status [catch {
    exec make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
        RB_ROOT=$root NUM_CORES=2 >& $log
} message]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
if {$status} {
    puts stderr [exec tail -n 20 $log]
    fail "the stock flow stopped after $seconds s (see $log)"
}
puts [format "flow: finished in %.0f s" $seconds]

# Read violations, area and slack from the flow's reports
set logs    [file join $work logs $platform rb_ctrl base]
set reports [file join $work reports $platform rb_ctrl base]
set route   [file join $logs 5_2_route.json]
set final   [file join $logs 6_report.json]
set parts [list \
    route_drc       [flow::metric $route detailedroute__route__drc_errors] \
    antenna_nets    [flow::metric $route detailedroute__antenna__violating__nets] \
    max_slew        [flow::metric $final finish__timing__drv__max_slew] \
    max_capacitance [flow::metric $final finish__timing__drv__max_cap] \
    max_fanout      [flow::metric $final finish__timing__drv__max_fanout]]
set violations 0
foreach {name count} $parts {
    puts "flow: $name violations $count"
    set violations [expr {$violations + $count}]
}
set area [flow::metric $final finish__design__instance__area__stdcell]

foreach corner $corners {
    lassign [flow::corner_slack [file join $reports 6_corner_slack.rpt] $corner] setup hold
    puts "flow: $corner setup slack $setup ns, hold slack $hold ns"
    set worst($corner) [flow::worst [list $setup $hold]]
}

# Print the figures
puts "violations = [expr {int($violations)}]"
puts "slack_slow_ns = $worst(slow)"
puts "slack_fast_ns = $worst(fast)"
puts "cell_area_um2 = $area"
puts [format "flow_seconds = %.0f" $seconds]
