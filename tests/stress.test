# Tests of the device-stress check lists

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass}

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches stress.tcl]

proc lines_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string trim $text] "\n"]
}

set folder [makeDirectory stress_out]

test stress-devices {only the two high-voltage devices are found, with nets named by path} -body {
    set circuits [stress::read_netlists [list [file join $here cases stress_top.spice]]]
    lsort [lmap device [stress::devices $circuits top xdut {vdd vdd vss 0 high high}] {
        list [lindex $device 0] [dict get [lindex $device 1] d] [dict get [lindex $device 1] g] [dict get [lindex $device 1] s]
    }]
} -result {{xdut.xstage.mpull xdut.xstage.gate high 0} {xdut.xstage.mswitch high xdut.xstage.gate vdd}}

test stress-pairs {every distinct terminal pair is checked once} -body {
    set circuits [stress::read_netlists [list [file join $here cases stress_top.spice]]]
    stress::write $folder xdut top $circuits
} -result {2 5}

test stress-save {the save list holds each net once, ground left out} -body {
    lrange [lines_of [file join $folder stress_save.ctl]] 1 end
} -result {{save v(high)} {save v(xdut.xstage.gate)} {save v(vdd)}}

test stress-echo {the check ends by printing stress_v} -body {
    lindex [lines_of [file join $folder stress_check.ctl]] end
} -result {echo "stress_v = $&stress_worst"}

test stress-pair-line {a pair with ground compares against 0} -body {
    expr {"let stress_pair = vecmax(abs(v(xdut.xstage.gate) - 0))" in [lines_of [file join $folder stress_check.ctl]]}
} -result 1

test stress-missing-block {an instance of an undefined block fails} -body {
    set circuits [stress::read_netlists [list [file join $here cases stress_missing.spice]]]
    stress::write $folder xdut top $circuits
} -returnCodes error -match glob -result {*absent_block, which no netlist defines*}

test stress-missing-file {a missing netlist fails} -body {
    stress::read_netlists [list [file join $here cases no_such.spice]]
} -returnCodes error -match glob -result {*missing*}

cleanupTests
