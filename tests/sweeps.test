# Tests of the model sweeps

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass}

set here [file dirname [file normalize [info script]]]
source [file join $here .. model sweeps.tcl]

proc close_to {expected actual tolerance} {
    expr {abs($expected - $actual) <= $tolerance}
}

# Totals of a window of 899 us at 200 nA and 2.7 V, drawing 1.2 uA at 1.2 V
proc totals {} {
    set window 899e-6
    dict create \
        supply_charge_c [expr {1.2e-6 * $window}] \
        supply_energy_j [expr {1.2 * 1.2e-6 * $window}] \
        load_energy_j [expr {2.7 * 200e-9 * $window}] \
        vout_mean_v 2.7
}

test point-known {load power over supply power and charge over time} -body {
    set figures [sweeps::point [totals] 899e-6 200e-9]
    list [close_to 37.5 [dict get $figures efficiency_pct] 1e-9] \
        [close_to 1.2 [dict get $figures supply_ua] 1e-9] \
        [close_to 200.0 [dict get $figures load_na] 1e-9] \
        [dict get $figures vout_v]
} -result {1 1 1 2.7}

test point-no-load {no load gives no efficiency and the whole supply current} -body {
    set figures [sweeps::point [dict replace [totals] load_energy_j 0.0] 899e-6 0.0]
    list [dict get $figures efficiency_pct] [close_to 1.2 [dict get $figures supply_ua] 1e-9]
} -result {0.0 1}

test point-missing {totals without the supply energy fail} -body {
    sweeps::point [dict remove [totals] supply_energy_j] 899e-6 200e-9
} -returnCodes error -match glob -result {*no number supply_energy_j*}

test point-garbled {a total that is no number fails} -body {
    sweeps::point [dict replace [totals] supply_charge_c 1.0x] 899e-6 200e-9
} -returnCodes error -match glob -result {*no number supply_charge_c*}

test point-no-supply {a supply energy of zero fails} -body {
    sweeps::point [dict replace [totals] supply_energy_j 0.0] 899e-6 200e-9
} -returnCodes error -match glob -result {*not positive*}

test point-window {a window of no length fails} -body {
    sweeps::point [totals] 0 200e-9
} -returnCodes error -match glob -result {*positive time*}

test target-known {the target is Vrst plus the replica's Vgs} -body {
    close_to 2.7022 [sweeps::target {vgs_v 0.9022 c_out_f 33e-12} {vdd 1.2 vrst 1.8}] 1e-12
} -result 1

test target-missing {a fit without Vgs fails} -body {
    sweeps::target {c_out_f 33e-12} {vdd 1.2 vrst 1.8}
} -returnCodes error -match glob -result {*no vgs_v*}

test load-range {an empty load range fails before any run} -body {
    sweeps::load absent.params [makeDirectory sweeps_out] none.png 400 0 25
} -returnCodes error -match glob -result {*is empty*}

test conditions-garbled {a condition that is neither temp nor vdd fails} -body {
    sweeps::conditions [makeDirectory sweeps_out] none.png {corner=typ absent}
} -returnCodes error -match glob -result {*no condition*}

cleanupTests
