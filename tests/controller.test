# Tests of the controller benches' figure reading

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass}

set here [file dirname [file normalize [info script]]]
source [file join $here controller figures.tcl]

set output "controller: 32 highs in a row\nfailures = 3\nunknown_outputs = 12\n"

test controller-figures {each count is read under its own name} -body {
    list [controller::figure $output failures] [controller::figure $output unknown_outputs]
} -result {3 12}

test controller-figure-missing {a count that was never printed fails} -body {
    controller::figure "controller: power-up in closed loop\n" failures
} -returnCodes error -match glob -result {*printed 0 times*}

test controller-figure-garbled {a count that is not a number fails} -body {
    controller::figure "failures = x\n" failures
} -returnCodes error -match glob -result {*not a count*}

test controller-figure-negative {a negative count fails} -body {
    controller::figure "failures = -2\n" failures
} -returnCodes error -match glob -result {*not a count*}

test controller-figure-twice {a count printed twice fails} -body {
    controller::figure "failures = 0\nfailures = 0\n" failures
} -returnCodes error -match glob -result {*printed 2 times*}

cleanupTests
