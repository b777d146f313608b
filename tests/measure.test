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

# Pump edges on sr and sb at the given instants, with decisions at the falling clock edges
proc edge_data {sr_edges sb_edges} {
    set signals [list v(clk) {clock_at $t} v(vdd_src) {expr {1.2}}]
    foreach name {v(xdut.sr) v(xdut.sb)} edges [list $sr_edges $sb_edges] {
        lappend signals $name [format {
            set count 0
            foreach edge {%s} {
                if {$t >= $edge} {incr count}
            }
            expr {$count %% 2 ? 1.2 : 0.0}
        } $edges]
    }
    synth 12e-6 1e-9 $signals
}

test pump-edges-merged {sr and sb toggling 3 ns apart are one pump edge, a later sb alone another} -body {
    lmap edge [measure::pump_edges [edge_data {2.005e-6 4.005e-6} {2.008e-6 4.008e-6 6.005e-6}]] {format %.3f [expr {$edge * 1e6}]}
} -result {2.005 4.005 6.005}

test settle-rising-edge {edges 5 ns after the rising clock edge settle for 495 ns} -body {
    set data [edge_data {3.005e-6 6.005e-6 9.005e-6} {6.005e-6}]
    close_to 495.0 [expr {1e9 * [measure::settle_time $data 2e-6 10e-6]}] 2.0
} -result 1

test settle-late-first {a late sb edge early in the window is the shortest} -body {
    set data [edge_data {3.005e-6 6.005e-6 9.005e-6} {4.2e-6}]
    close_to 300.0 [expr {1e9 * [measure::settle_time $data 2e-6 10e-6]}] 2.0
} -result 1

test settle-late-last {a late sr edge at the end of the window is the shortest} -body {
    set data [edge_data {3.005e-6 6.005e-6 9.35e-6} {4.005e-6}]
    close_to 150.0 [expr {1e9 * [measure::settle_time $data 2e-6 10e-6]}] 2.0
} -result 1

test settle-no-edge {a window without a pump edge fails} -body {
    measure::settle_time [edge_data {1.005e-6 11.005e-6} {}] 2e-6 10e-6
} -returnCodes error -match glob -result {no pump edge*}

# dec is high from the given instant until the fall, with an earlier pulse from 1.2 to 1.4 us
proc decision_data {rise fall} {
    synth 12e-6 1e-9 [list \
        v(vdd_src) {expr {1.2}} \
        v(xdut.dec) "expr {(\$t >= 1.2e-6 && \$t < 1.4e-6) || (\$t >= $rise && \$t < $fall) ? 1.2 : 0.0}"]
}

test settled-first-fall {the first fall of dec after the switch opens is taken} -body {
    close_to 6e-6 [measure::first_low_decision [decision_data 3e-6 6e-6] 2.8e-6] 2e-9
} -result 1

test settled-never {dec that never falls after the switch opens fails} -body {
    measure::first_low_decision [decision_data 3e-6 99] 2.8e-6
} -returnCodes error -match glob -result {dec never fell*}

# The switch gate rests at -0.3 V and rises to 3 V in 20 ns from the given instant
proc gate_data {opens} {
    set body {expr {-0.3}}
    foreach open $opens {
        append body " + 3.3 * max(0.0, min(1.0, (\$t - $open) / 20e-9))"
    }
    synth 12e-6 5e-9 [list v(precharge_gate) $body]
}

test switch-open {a gate rising at 8.8 us opens the switch at 8.81 us} -body {
    close_to 8.81e-6 [measure::switch_open [gate_data 8.8e-6]] 1e-9
} -result 1

test switch-never {a gate that never rises fails} -body {
    measure::switch_open [gate_data {}]
} -returnCodes error -match glob -result {*opens 0 times*}

# pgood crosses mid-supply on the way up and down at the given instants, with 20 ns edges
proc hold_data {rise fall} {
    synth 20e-6 10e-9 [list \
        v(vdd_src) {expr {1.2}} \
        v(pgood) "expr {1.2 * max(0.0, min(1.0, (\$t - $rise) / 20e-9 + 0.5, ($fall - \$t) / 20e-9 + 0.5))}"]
}

test row-hold-met {a switch closing 3.5 us after pgood rose passes} -body {
    close_to 10e-6 [measure::row_hold [hold_data 10e-6 99] 13.5e-6] 20e-9
} -result 1

test row-hold-short {a switch closing 2.5 us after pgood rose fails} -body {
    measure::row_hold [hold_data 10e-6 99] 12.5e-6
} -returnCodes error -match glob -result {*2.500 us after pgood rose*}

test row-hold-low {a switch closing after pgood fell fails} -body {
    measure::row_hold [hold_data 5e-6 12e-6] 15e-6
} -returnCodes error -match glob -result {pgood is low*}

test row-hold-last-rise {the hold counts from the last rise of pgood, not the first} -body {
    set data [hold_data 5e-6 8e-6]
    set late [dict get [hold_data 11e-6 99] v(pgood)]
    dict set data v(pgood) [lmap a [dict get $data v(pgood)] b $late {expr {max($a, $b)}}]
    measure::row_hold $data 12.5e-6
} -returnCodes error -match glob -result {*1.500 us after pgood rose*}

test row-hold-never {a switch closing before pgood ever rose fails} -body {
    measure::row_hold [hold_data 16e-6 99] 15e-6
} -returnCodes error -match glob -result {pgood has not risen*}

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

test pulse-window-noload {two pulse periods are enough where the bench asks for two} -body {
    lmap edge [measure::pulse_window {5e-6 17e-6 29e-6} 1e-6 1e99 2] {expr {$edge * 1e6}}
} -result {5.0 29.0}

test pulse-window-noload-short {one pulse period is not enough for two} -body {
    measure::pulse_window {5e-6 17e-6} 1e-6 1e99 2
} -returnCodes error -match glob -result {only 1 pulse periods*}

# Power-up window: pump edges every 2 us from 1 to 19 us in a 20 us run, printed as from and to
# in us and the settled flag
proc window_us {window} {
    lassign $window from to settled
    list [expr {$from * 1e6}] [expr {$to * 1e6}] $settled
}
set powerup_edges {1e-6 3e-6 5e-6 7e-6 9e-6 11e-6 13e-6 15e-6 17e-6 19e-6}

test powerup-window-settled {pgood high at the end: five or more periods from 3 us after its rise} -body {
    window_us [measure::powerup_window [hold_data 4e-6 99] $powerup_edges 3e-6]
} -result {7.0 19.0 1}

test powerup-window-fell {pgood that rose and fell: the last five periods of the run} -body {
    window_us [measure::powerup_window [hold_data 4e-6 10e-6] $powerup_edges 3e-6]
} -result {9.0 19.0 0}

test powerup-window-never {pgood that never rose: the last five periods of the run} -body {
    window_us [measure::powerup_window [hold_data 99 99] [lrange $powerup_edges 0 end-1] 3e-6]
} -result {7.0 17.0 0}

test powerup-window-late {pgood high at the end but risen too late fails} -body {
    measure::powerup_window [hold_data 12e-6 99] $powerup_edges 3e-6
} -returnCodes error -match glob -result {only 2 pulse periods*}

test powerup-window-few {pgood low at the end with only four pulse periods fails} -body {
    measure::powerup_window [hold_data 99 99] [lrange $powerup_edges 0 4] 3e-6
} -returnCodes error -match glob -result {*only 4 pulse periods*}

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

test bench-no-gate {a precharged bench without the switch gate fails} -body {
    measure::bench regulation [file join $here cases regulation_no_gate] 0
} -returnCodes error -match glob -result {*no column v(precharge_gate)*}

test bench-row-pgood-low {a row line that closes while pgood is low fails} -body {
    measure::bench rowline [file join $here cases rowline_pgood_low] 0
} -returnCodes error -match glob -result {pgood has not risen*}

test cost-missing {a log without the analysis time fails} -body {
    measure::run_cost [file join $here cases good.dat] 40e-6
} -returnCodes error -match glob -result {*no analysis time*}

test cost-rate {520 CPU s over 40 us is 13 CPU s a microsecond} -body {
    set cost [measure::run_cost [file join $here cases cost_good.txt] 40e-6]
    list [dict get $cost sim_cpu_s] [dict get $cost sim_points] \
        [close_to 40.0 [dict get $cost sim_length_us] 1e-9] \
        [close_to 13.0 [dict get $cost cpu_s_per_us] 1e-9]
} -result {520.0 33600 1 1}

test cost-garbled {a log whose analysis time is no number fails} -body {
    measure::run_cost [file join $here cases cost_garbled.txt] 40e-6
} -returnCodes error -match glob -result {*no positive number*}

test cost-no-length {a run that simulated no time fails} -body {
    measure::run_cost [file join $here cases cost_good.txt] 0.0
} -returnCodes error -match glob -result {*no time*}

cleanupTests
