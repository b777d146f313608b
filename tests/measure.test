# Tests of the whole-circuit measurements

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass}

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches measure.tcl]

# Sample named signals on a uniform grid
proc synth {stop step signals} {
    set data [dict create time {}]
    dict for {name body} $signals {
        dict set data $name {}
    }
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        dict lappend data time $t
        dict for {name body} $signals {
            dict lappend data $name [apply [list t $body] $t]
        }
    }
    return $data
}

# A 1 MHz clock at 1.2 V that rises at whole microseconds
proc clock_at {t} {
    set phase [expr {fmod($t, 1e-6)}]
    expr {$phase < 0.5e-6 ? 1.2 : 0.0}
}

proc close_to {expected actual tolerance} {
    expr {abs($expected - $actual) <= $tolerance}
}

test average-duty {a 25 % duty square wave averages to a quarter} -body {
    set data [synth 10e-6 1e-9 {square {expr {fmod($t, 1e-6) < 0.25e-6 ? 1.0 : 0.0}}}]
    set value [measure::average [dict get $data time] [dict get $data square] 0 10e-6]
    close_to 0.25 $value 0.002
} -result 1

test crossings-direction {rising and falling crossings are told apart} -body {
    set data [synth 2.9e-6 1e-9 {clk {clock_at $t}}]
    set rises [measure::crossings [dict get $data time] [dict get $data clk] 0.6 rise]
    set falls [measure::crossings [dict get $data time] [dict get $data clk] 0.6 fall]
    list [llength $rises] [close_to 1e-6 [lindex $rises 0] 2e-9] [close_to 0.5e-6 [lindex $falls 0] 2e-9]
} -result {2 1 1}

# vfb dips by 50 mV after each falling edge, so only a sample ahead of the decision reads 0.9 V
proc replica_data {offset} {
    synth 12e-6 1e-9 [list \
        v(clk) {clock_at $t} \
        v(vdd_src) {expr {1.2}} \
        v(vrst_src) {expr {1.8}} \
        v(xdut.vfb) {expr {fmod($t, 1e-6) >= 0.5e-6 && fmod($t, 1e-6) < 0.6e-6 ? 1.75 : 1.8}} \
        v(vout) "expr {2.7 + $offset}"]
}

test target-before-decision {the target is sampled ahead of each falling edge} -body {
    set data [replica_data 0.0]
    close_to 2.7 [measure::target $data 2e-6 10e-6] 1e-6
} -result 1

test error-sign {vout 20 mV above the target gives +20 mV} -body {
    # The follower carries vfb up with vout, so the replica's Vgs and the target stay put
    set data [replica_data 0.02]
    dict set data v(xdut.vfb) [lmap v [dict get $data v(xdut.vfb)] {expr {$v + 0.02}}]
    set result [measure::regulation $data 2e-6 10e-6]
    close_to 20.0 [dict get $result error_mv] 0.01
} -result 1

test ripple-triangle {a 40 mV triangle has 40 mV of ripple} -body {
    set data [replica_data 0.0]
    dict set data v(vout) [lmap t [dict get $data time] {expr {2.69 + 0.04 * abs(fmod($t, 2e-6) / 1e-6 - 1.0)}}]
    close_to 40.0 [dict get [measure::regulation $data 2e-6 10e-6] ripple_mv] 0.05
} -result 1

test efficiency-ratio {0.5 uW out of 1.2 uW in is 41.7 %} -body {
    set data [synth 10e-6 10e-9 {
        v(vout) {expr {2.5}}
        i(vload) {expr {200e-9}}
        v(vdd_src) {expr {1.2}}
        i(vsupply) {expr {-1e-6}}
    }]
    close_to 41.6667 [measure::efficiency $data 1e-6 9e-6] 0.001
} -result 1

# dec decided high at the falling edges of the given periods, sr edges 5 ns after chosen rising edges
proc crossing_data {high_periods sr_periods} {
    set signals [list v(clk) {clock_at $t} v(vdd_src) {expr {1.2}}]
    lappend signals v(xdut.dec) [format {
        set period [expr {int(floor(($t + 0.5e-6) / 1e-6))}]
        expr {[lsearch -exact -integer {%s} $period] >= 0 ? 1.2 : 0.0}
    } $high_periods]
    lappend signals v(xdut.sr) [format {
        set count 0
        foreach period {%s} {
            if {$t >= $period * 1e-6 + 5e-9} {incr count}
        }
        expr {$count %% 2 ? 1.2 : 0.0}
    } $sr_periods]
    synth 12e-6 1e-9 $signals
}

test edges-one {one edge for each crossing counts 1} -body {
    measure::edges_per_crossing [crossing_data {3 6 9} {3 6 9}] 0.2e-6 11.5e-6
} -result 1

test edges-double-first {a double edge early is the worst} -body {
    measure::edges_per_crossing [crossing_data {3 6 9} {3 4 6 9}] 0.2e-6 11.5e-6
} -result 2

test edges-double-last {a double edge late is the worst} -body {
    measure::edges_per_crossing [crossing_data {3 6 9} {3 6 9 10}] 0.2e-6 11.5e-6
} -result 2

proc startup_data {enter_at pgood_at leave_at back_at} {
    synth 20e-6 10e-9 [list \
        v(vdd_src) {expr {1.2}} \
        v(pgood) "expr {\$t >= $pgood_at ? 1.2 : 0.0}" \
        v(vout) "expr {\$t < $enter_at || (\$t >= $leave_at && \$t < $back_at) ? 2.5 : 2.7}"]
}

test startup-pgood-last {pgood after the band sets the start-up time} -body {
    close_to 12e-6 [measure::startup [startup_data 8e-6 12e-6 99 99] 2.7] 20e-9
} -result 1

test startup-band-last {a later excursion out of the band moves the start-up time} -body {
    close_to 15e-6 [measure::startup [startup_data 8e-6 12e-6 14e-6 15e-6] 2.7] 20e-9
} -result 1

test startup-never {vout out of the band at the end gives no time} -body {
    measure::startup [startup_data 8e-6 12e-6 18e-6 99] 2.7
} -result {}

# vout steps down 150 mV at 10.2 us and climbs back at 20 mV a microsecond
proc droop_data {} {
    synth 30e-6 5e-9 [list \
        v(clk) {clock_at $t} \
        v(vdd_src) {expr {1.2}} \
        v(vout) {expr {$t < 10.2e-6 ? 2.7 : min(2.7, 2.55 + 0.02e6 * ($t - 10.2e-6))}}]
}

test rowline-droop {a 150 mV step reads as 150 mV of droop} -body {
    close_to 150.0 [dict get [measure::rowline [droop_data] 2.7 10.2e-6] droop_mv] 0.5
} -result 1

test rowline-recovery {the period from 13 to 14 us is the last out of the band} -body {
    # Period means: 10-11 us 2.586 V (with the step inside), 13-14 us 2.616 V, 14-15 us 2.636 V
    close_to 3.8 [dict get [measure::rowline [droop_data] 2.7 10.2e-6] recovery_us] 0.01
} -result 1

test rowline-none {a droop that stays inside the band recovers at once} -body {
    set data [droop_data]
    dict set data v(vout) [lmap v [dict get $data v(vout)] {expr {2.7 - (2.7 - $v) / 4.0}}]
    dict get [measure::rowline $data 2.7 10.2e-6] recovery_us
} -result 0.0

test pulse-window-short {fewer than five pulse periods is an error} -body {
    measure::pulse_window {1e-6 2e-6 3e-6 4e-6 5e-6} 0
} -returnCodes error -match glob -result {only 4 pulse periods*}

test pulse-window-whole {the window runs from one edge to the last} -body {
    lmap edge [measure::pulse_window {1e-6 2e-6 3e-6 4e-6 5e-6 6e-6 7e-6} 1.5e-6] {expr {$edge * 1e6}}
} -result {2.0 7.0}

test read-missing {a missing waveform file fails} -body {
    measure::read_waves [file join $here cases no_such.dat] {time}
} -returnCodes error -match glob -result {*missing*}

test read-garbled {a field that is no number fails} -body {
    measure::read_waves [file join $here cases garbled.dat] {time v(vout)}
} -returnCodes error -match glob -result {*no number*}

test read-short-line {a line with a field missing fails} -body {
    measure::read_waves [file join $here cases short_line.dat] {time v(vout)}
} -returnCodes error -match glob -result {*fields*}

test read-no-column {a column that the bench needs must be there} -body {
    measure::read_waves [file join $here cases good.dat] {time v(vout) v(pgood)}
} -returnCodes error -match glob -result {*no column v(pgood)*}

test read-good {a good file reads back its values} -body {
    set data [measure::read_waves [file join $here cases good.dat] {time v(vout)}]
    dict get $data v(vout)
} -result {2.70 2.71 2.72}

test cost-missing {a log without the analysis time fails} -body {
    measure::run_cost [file join $here cases good.dat]
} -returnCodes error -match glob -result {*no analysis time*}

cleanupTests
