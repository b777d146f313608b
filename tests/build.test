# Tests of the build's kit checks

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass}

set root [file normalize [file join [file dirname [info script]] ..]]

# Run make in the project with a changed environment, and return its exit code and output
proc make_with {target settings} {
    global root
    set command [list env]
    foreach {name value} $settings {
        if {$value eq ""} {
            lappend command -u $name
        } else {
            lappend command $name=$value
        }
    }
    set code [catch {exec {*}$command make -s -C $root $target 2>@1} output]
    return [list $code $output]
}

test kit-unknown {a kit folder that does not exist is named in the error} -body {
    lassign [make_with kit [list PDK_ROOT [file join [temporaryDirectory] nokit]]] code output
    list $code [string match "*kit file missing*nokit*" $output]
} -result {1 1}

test kit-unset {an unset PDK_ROOT is reported} -body {
    lassign [make_with kit [list PDK_ROOT {}]] code output
    list $code [string match "*PDK_ROOT is not set*" $output]
} -result {1 1}

testConstraint kit [expr {[info exists ::env(PDK_ROOT)] && [file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2]]}]

test kit-present {the installed kit passes the check} -constraints kit -body {
    lindex [make_with kit {}] 0
} -result 0

cleanupTests
