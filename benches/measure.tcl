# ronboost whole-circuit measurements

namespace eval measure {
    variable band_v 0.075
    variable decision_lead_s 10e-9
    variable min_pulse_periods 5
    variable noload_pulse_periods 2
    variable row_hold_s 3e-6
    variable min_settle_s 400e-9
    variable same_edge_s 100e-9
}

# Read a wrdata file written with wr_singlescale and wr_vecnames
proc measure::read_waves {path required} {
    if {![file readable $path]} {
        error "waveform file $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set names [string tolower [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "$path: the first line must name the columns, starting with time"
    }
    foreach name $required {
        if {[lsearch -exact $names [string tolower $name]] < 0} {
            error "$path: no column $name"
        }
    }
    set columns [llength $names]
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set count 0
    set last -1e99
    foreach line [lrange $lines 1 end] {
        incr count
        if {[llength $line] != $columns} {
            error "$path: line [expr {$count + 1}] has [llength $line] fields, not $columns"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "$path: line [expr {$count + 1}] has a field that is no number: $value"
            }
            dict lappend data $name $value
        }
        set time [lindex $line 0]
        if {$time < $last} {
            error "$path: time runs backwards at line [expr {$count + 1}]"
        }
        set last $time
    }
    if {$count < 2} {
        error "$path: fewer than two samples"
    }
    return $data
}

# Find the times where a signal crosses a level
proc measure::crossings {times values level {direction both}} {
    set found {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set rising [expr {$previous_v < $level && $v >= $level}]
        set falling [expr {$previous_v > $level && $v <= $level}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            set span [expr {$v - $previous_v}]
            lappend found [expr {$previous_t + ($level - $previous_v) / $span * ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $found
}

# Interpolate a signal at one instant
proc measure::sample {times values at} {
    set count [llength $times]
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "instant $at lies outside the run"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# Cut a signal to a window, with interpolated ends
proc measure::window {times values from to} {
    if {$to <= $from} {
        error "empty window from $from to $to"
    }
    set cut_t [list $from]
    set cut_v [list [sample $times $values $from]]
    foreach t $times v $values {
        if {$t > $from && $t < $to} {
            lappend cut_t $t
            lappend cut_v $v
        }
    }
    lappend cut_t $to
    lappend cut_v [sample $times $values $to]
    return [list $cut_t $cut_v]
}

# Average a signal over time by trapezoids
proc measure::average {times values from to} {
    lassign [window $times $values $from $to] cut_t cut_v
    set area 0.0
    set previous_t [lindex $cut_t 0]
    set previous_v [lindex $cut_v 0]
    foreach t [lrange $cut_t 1 end] v [lrange $cut_v 1 end] {
        set area [expr {$area + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        set previous_t $t
        set previous_v $v
    }
    return [expr {$area / ($to - $from)}]
}

proc measure::extremes {times values from to} {
    lassign [window $times $values $from $to] cut_t cut_v
    set sorted [lsort -real $cut_v]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

proc measure::product {first second} {
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a * $b}]
    }
    return $result
}

proc measure::difference {first second} {
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a - $b}]
    }
    return $result
}

proc measure::between {list from to} {
    set result {}
    foreach item $list {
        if {$item >= $from && $item <= $to} {
            lappend result $item
        }
    }
    return $result
}

# Pick whole pulse periods, from one pump edge to a later one
proc measure::pulse_window {edges after {before 1e99} {periods {}}} {
    variable min_pulse_periods
    if {$periods eq ""} {
        set periods $min_pulse_periods
    }
    set usable [between $edges $after $before]
    if {[llength $usable] < $periods + 1} {
        error "only [expr {max(0, [llength $usable] - 1)}] pulse periods after [format %.3g $after] s, at least $periods are needed"
    }
    return [list [lindex $usable 0] [lindex $usable end]]
}

# Power-up window: whole pulse periods from the settling time after pgood last rose. When pgood
# never rose, or is low at the end of the run, vout never settled, and the window is the last
# pulse periods of the run instead, so that a loop that fails still gives its error. The third
# element says which: 1 settled, 0 not.
proc measure::powerup_window {data edges settle} {
    variable min_pulse_periods
    set times [dict get $data time]
    set pgood [dict get $data v(pgood)]
    set half [expr {[lindex [dict get $data v(vdd_src)] end] / 2.0}]
    set rises [crossings $times $pgood $half rise]
    if {[llength $rises] > 0 && [lindex $pgood end] > $half} {
        return [concat [pulse_window $edges [expr {[lindex $rises end] + $settle}]] 1]
    }
    if {[llength $edges] < $min_pulse_periods + 1} {
        error "pgood is low at the end of the run, and the run has only [expr {max(0, [llength $edges] - 1)}] pulse periods, at least $min_pulse_periods are needed"
    }
    return [list [lindex $edges end-$min_pulse_periods] [lindex $edges end] 0]
}

# Target: vrst plus the replica's Vgs sampled ahead of each decision
proc measure::target {data from to} {
    variable decision_lead_s
    set times [dict get $data time]
    set half [expr {[lindex [dict get $data v(vdd_src)] end] / 2.0}]
    set decisions [between [crossings $times [dict get $data v(clk)] $half fall] $from $to]
    if {[llength $decisions] == 0} {
        error "no decision between $from and $to"
    }
    set vgs [difference [dict get $data v(vout)] [dict get $data v(xdut.vfb)]]
    set sum 0.0
    foreach instant $decisions {
        set sum [expr {$sum + [sample $times $vgs [expr {$instant - $decision_lead_s}]]}]
    }
    set vrst [average $times [dict get $data v(vrst_src)] $from $to]
    return [expr {$vrst + $sum / [llength $decisions]}]
}

# Pump edges: the toggles of sr and sb. When both slices move in the same period their toggles,
# a few nanoseconds apart, are one pump edge, so toggles closer than same_edge_s are merged.
proc measure::pump_edges {data} {
    variable same_edge_s
    set times [dict get $data time]
    set half [expr {[lindex [dict get $data v(vdd_src)] end] / 2.0}]
    set edges [lsort -real [concat \
        [crossings $times [dict get $data v(xdut.sr)] $half] \
        [crossings $times [dict get $data v(xdut.sb)] $half]]]
    set merged {}
    foreach edge $edges {
        if {[llength $merged] == 0 || $edge - [lindex $merged end] >= $same_edge_s} {
            lappend merged $edge
        }
    }
    return $merged
}

# Mean error and ripple over a window
proc measure::regulation {data from to} {
    set times [dict get $data time]
    set vout [dict get $data v(vout)]
    set target [target $data $from $to]
    lassign [extremes $times $vout $from $to] low high
    return [dict create \
        target_v $target \
        error_mv [expr {1000.0 * ([average $times $vout $from $to] - $target)}] \
        ripple_mv [expr {1000.0 * ($high - $low)}]]
}

proc measure::efficiency {data from to} {
    set times [dict get $data time]
    set load [product [dict get $data v(vout)] [dict get $data i(vload)]]
    set supply [product [dict get $data v(vdd_src)] [dict get $data i(vsupply)]]
    set delivered [average $times $load $from $to]
    set drawn [expr {-[average $times $supply $from $to]}]
    if {$drawn <= 0} {
        error "the vdd source delivers no power between $from and $to"
    }
    return [expr {100.0 * $delivered / $drawn}]
}

# Shortest time from a pump edge to the next decision
proc measure::settle_time {data from to} {
    set times [dict get $data time]
    set half [expr {[lindex [dict get $data v(vdd_src)] end] / 2.0}]
    set decisions [crossings $times [dict get $data v(clk)] $half fall]
    set shortest {}
    foreach edge [between [pump_edges $data] $from $to] {
        set next [lindex $decisions [expr {[lsearch -bisect -real $decisions $edge] + 1}]]
        if {$next eq ""} {
            continue
        }
        if {$shortest eq "" || $next - $edge < $shortest} {
            set shortest [expr {$next - $edge}]
        }
    }
    if {$shortest eq ""} {
        error "no pump edge with a later decision between $from and $to"
    }
    return $shortest
}

# The precharge switch opens when its gate rises through half its final level
proc measure::switch_open {data} {
    set times [dict get $data time]
    set gate [dict get $data v(precharge_gate)]
    set opens [crossings $times $gate [expr {[lindex $gate end] / 2.0}] rise]
    if {[llength $opens] != 1} {
        error "the precharge switch opens [llength $opens] times, not once"
    }
    return [lindex $opens 0]
}

# A precharged loop has settled when dec first falls after the switch opened
proc measure::first_low_decision {data after} {
    set times [dict get $data time]
    set half [expr {[lindex [dict get $data v(vdd_src)] end] / 2.0}]
    foreach fall [crossings $times [dict get $data v(xdut.dec)] $half fall] {
        if {$fall > $after} {
            return $fall
        }
    }
    error "dec never fell after [format %.3f [expr {1e6 * $after}]] us, so vout never reached its target"
}

# The row line must close with pgood high, at least 3 us after its last rise
proc measure::row_hold {data close} {
    variable row_hold_s
    set times [dict get $data time]
    set half [expr {[lindex [dict get $data v(vdd_src)] end] / 2.0}]
    set rises [between [crossings $times [dict get $data v(pgood)] $half rise] 0 $close]
    if {[llength $rises] == 0} {
        error "pgood has not risen when the row-line switch closes at [format %.3f [expr {1e6 * $close}]] us"
    }
    if {[sample $times [dict get $data v(pgood)] $close] <= $half} {
        error "pgood is low when the row-line switch closes at [format %.3f [expr {1e6 * $close}]] us"
    }
    set rise [lindex $rises end]
    if {$close - $rise < $row_hold_s} {
        error "the row-line switch closes [format %.3f [expr {1e6 * ($close - $rise)}]] us after pgood rose, less than [expr {1e6 * $row_hold_s}] us"
    }
    return $rise
}

# Mean of a signal over each clock period
proc measure::period_means {data name from to} {
    set times [dict get $data time]
    set half [expr {[lindex [dict get $data v(vdd_src)] end] / 2.0}]
    set starts [between [crossings $times [dict get $data v(clk)] $half rise] $from $to]
    set means {}
    foreach start [lrange $starts 0 end-1] stop [lrange $starts 1 end] {
        lappend means [list $start $stop [average $times [dict get $data $name] $start $stop]]
    }
    return $means
}

proc measure::last_true {times flags} {
    set last -1
    foreach t $times flag $flags {
        if {!$flag} {
            set last $t
        }
    }
    return $last
}

# Power-up: time until pgood is high and vout is in the band for good
proc measure::startup {data target} {
    variable band_v
    set times [dict get $data time]
    set half [expr {[lindex [dict get $data v(vdd_src)] end] / 2.0}]
    set good {}
    foreach v [dict get $data v(vout)] p [dict get $data v(pgood)] {
        lappend good [expr {$p > $half && abs($v - $target) <= $band_v}]
    }
    if {![lindex $good end]} {
        return {}
    }
    set index [lsearch -exact -integer [lreverse $good] 0]
    if {$index < 0} {
        return [lindex $times 0]
    }
    set position [expr {[llength $times] - $index}]
    return [lindex $times $position]
}

proc measure::band_distance {value target} {
    variable band_v
    return [expr {max(0.0, abs($value - $target) - $band_v)}]
}

# Row line: droop after the switch closes, and time until period means stay in the band
proc measure::rowline {data target close} {
    variable band_v
    set times [dict get $data time]
    set vout [dict get $data v(vout)]
    set before [sample $times $vout [expr {$close - 5e-9}]]
    lassign [extremes $times $vout $close [lindex $times end]] low
    set recovered {}
    set last_bad $close
    set half [expr {[lindex [dict get $data v(vdd_src)] end] / 2.0}]
    set rises [crossings $times [dict get $data v(clk)] $half rise]
    set first [lindex [between $rises 0 $close] end]
    if {$first eq ""} {
        error "no clock edge before the switch closes"
    }
    foreach period [period_means $data v(vout) $first [lindex $times end]] {
        lassign $period start stop mean
        if {abs($mean - $target) > $band_v} {
            set last_bad $stop
        }
        set recovered $stop
    }
    if {$recovered eq "" || ($last_bad == $recovered && $last_bad != $close)} {
        return [dict create droop_mv [expr {1000.0 * ($before - $low)}]]
    }
    return [dict create \
        droop_mv [expr {1000.0 * ($before - $low)}] \
        recovery_us [expr {1e6 * ($last_bad - $close)}]]
}

# Read CPU time and time points from the ngspice log
proc measure::run_cost {log length} {
    if {![file readable $log]} {
        error "log $log is missing"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $text -> seconds]} {
        error "$log: no analysis time"
    }
    if {![string is double -strict $seconds] || $seconds <= 0} {
        error "$log: the analysis time is no positive number: $seconds"
    }
    if {![regexp {No\. of Data Rows : (\S+)} $text -> points]} {
        error "$log: no count of time points"
    }
    if {![string is integer -strict $points]} {
        error "$log: the count of time points is no integer: $points"
    }
    if {$length <= 0} {
        error "the run simulated no time"
    }
    set length_us [expr {1e6 * $length}]
    return [dict create \
        sim_cpu_s $seconds \
        sim_points $points \
        sim_length_us $length_us \
        cpu_s_per_us [expr {$seconds / $length_us}]]
}

proc measure::report {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# Run one bench's measurements
# powerup settles after pgood last rose, and the precharged benches after their first low decision
# once the precharge switch has opened
proc measure::bench {name folder settle} {
    variable noload_pulse_periods
    variable min_settle_s
    set columns {time v(clk) v(vout) v(xdut.vfb) v(vrst_src) v(vdd_src) v(xdut.sr) v(xdut.sb) v(xdut.dec) v(pgood) i(vsupply)}
    if {$name in {powerup regulation rowline}} {
        lappend columns i(vload)
    }
    if {$name in {regulation noload rowline}} {
        lappend columns v(precharge_gate)
    }
    if {$name eq "rowline"} {
        lappend columns v(row_gate)
    }
    puts "measure: reading $folder/waves.dat for $name"
    set data [read_waves [file join $folder waves.dat] $columns]
    set times [dict get $data time]

    # Close the row line only after pgood has held
    if {$name eq "rowline"} {
        set level [lindex [dict get $data v(row_gate)] 0]
        set closes [crossings $times [dict get $data v(row_gate)] [expr {0.9 * $level}] fall]
        if {[llength $closes] != 1} {
            error "the row-line switch closes [llength $closes] times, not once"
        }
        set close [lindex $closes 0]
        set pgood_rose [row_hold $data $close]
    }

    set figures [run_cost [file join $folder run.log] [expr {[lindex $times end] - [lindex $times 0]}]]
    set edges [pump_edges $data]

    # Find the last rise of pgood
    set half [expr {[lindex [dict get $data v(vdd_src)] end] / 2.0}]
    set rises [crossings $times [dict get $data v(pgood)] $half rise]
    if {[llength $rises] == 0 && $name ne "powerup"} {
        puts "measure: pgood never rose"
        report $figures
        return
    }
    set pgood_at [lindex $rises end]

    switch -- $name {
        powerup {
            lassign [powerup_window $data $edges $settle] from to settled
            if {!$settled} {
                puts [format "measure: pgood is low at the end of the run, so vout never settled; error_mv and ripple_mv are taken over the last pulse periods of the run, %.3f to %.3f us" [expr {1e6 * $from}] [expr {1e6 * $to}]]
            }
            set figures [dict merge $figures [regulation $data $from $to]]
            set target [dict get $figures target_v]
            if {$pgood_at ne ""} {
                dict set figures pgood_band_mv [expr {1000.0 * [band_distance [sample $times [dict get $data v(vout)] $pgood_at] $target]}]
            }
            set ready [startup $data $target]
            if {$ready eq ""} {
                puts "measure: vout or pgood is out at the end of the run"
            } else {
                dict set figures startup_us [expr {1e6 * $ready}]
            }
        }
        regulation {
            set settled [expr {[first_low_decision $data [switch_open $data]] + $settle}]
            lassign [pulse_window $edges $settled] from to
            set figures [dict merge $figures [regulation $data $from $to]]
            dict set figures efficiency_pct [efficiency $data $from $to]
            dict set figures settle_ns [expr {1e9 * [settle_time $data $from $to]}]
            if {[dict get $figures settle_ns] < 1e9 * $min_settle_s} {
                puts "measure: a pump edge came less than [expr {1e9 * $min_settle_s}] ns before a decision"
            }
        }
        noload {
            set settled [expr {[first_low_decision $data [switch_open $data]] + $settle}]
            lassign [pulse_window $edges $settled 1e99 $noload_pulse_periods] from to
            set figures [dict merge $figures [regulation $data $from $to]]
            dict set figures supply_ua [expr {-1e6 * [average $times [dict get $data i(vsupply)] $from $to]}]
        }
        rowline {
            dict set figures target_v [target $data $pgood_rose $close]
            set figures [dict merge $figures [rowline $data [dict get $figures target_v] $close]]
            if {![dict exists $figures recovery_us]} {
                puts "measure: mean vout never returned into the band"
            }
        }
        default {
            error "unknown bench $name"
        }
    }
    report $figures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh benches/measure.tcl BENCH SETTLE_US (in \$SIGNOFF_DIR)"
        exit 2
    }
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "measure: SIGNOFF_DIR is not set"
        exit 2
    }
    lassign $::argv bench settle_us
    if {[catch {measure::bench $bench $::env(SIGNOFF_DIR) [expr {$settle_us * 1e-6}]} message]} {
        puts stderr "measure: $message"
        exit 1
    }
}
