# ronboost model sweeps

source [file join [file dirname [file normalize [info script]]] model_bench.tcl]

namespace eval sweeps {
    variable stop_us 1000.0
    variable from_us 100.0
    variable to_us 999.0
    variable load_a 200e-9
    variable precharge_below_v 0.09
}

# Figures of one window from the totals that the model bench prints
proc sweeps::point {totals window_s load_a} {
    foreach name {supply_charge_c supply_energy_j load_energy_j vout_mean_v} {
        if {![dict exists $totals $name] || ![string is double -strict [dict get $totals $name]]} {
            error "the totals hold no number $name"
        }
    }
    if {![string is double -strict $window_s] || $window_s <= 0} {
        error "the window must be a positive time, not $window_s"
    }
    if {![string is double -strict $load_a] || $load_a < 0} {
        error "the load must be a current of at least 0 A, not $load_a"
    }
    set supply [dict get $totals supply_energy_j]
    if {$supply <= 0} {
        error "the supply energy is not positive ([format %.4g $supply] J)"
    }
    return [dict create \
        load_na [expr {1e9 * $load_a}] \
        vout_v [dict get $totals vout_mean_v] \
        efficiency_pct [expr {100.0 * [dict get $totals load_energy_j] / $supply}] \
        supply_ua [expr {1e6 * [dict get $totals supply_charge_c] / $window_s}]]
}

# Target of a fit: Vrst plus the replica's Vgs
proc sweeps::target {params corner} {
    foreach {name source} [list vgs_v $params vrst $corner] {
        if {![dict exists $source $name]} {
            error "a parameter file has no $name"
        }
    }
    return [expr {[dict get $corner vrst] + [dict get $params vgs_v]}]
}

# Run the model for one load with a fit's parameter files
proc sweeps::run {image params_path load_a} {
    variable stop_us
    variable from_us
    variable to_us
    variable precharge_below_v
    set params [model::read_params $params_path]
    set corner [model::read_params [file join [file dirname $params_path] corner.params]]
    set target [target $params $corner]
    set output [model::simulate $image +params=$params_path \
        +vdd=[dict get $corner vdd] +vrst=[dict get $corner vrst] +iload=$load_a \
        +precharge_v=[expr {$target - $precharge_below_v}] \
        +stop_us=$stop_us +from_us=$from_us +to_us=$to_us]
    set figures [point [model::totals $output] [expr {1e-6 * ($to_us - $from_us)}] $load_a]
    dict set figures target_v $target
    return $figures
}

proc sweeps::write_table {path header rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# $header"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# Draw a gnuplot script into a PNG
proc sweeps::plot {script png} {
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        error "gnuplot failed: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
    puts "sweeps: wrote $png"
}

# Sweep the load with one fit
proc sweeps::load {params_path folder png from_na to_na step_na} {
    foreach value [list $from_na $to_na $step_na] {
        if {![string is double -strict $value]} {
            error "the load range must be numbers, not $value"
        }
    }
    if {$step_na <= 0 || $to_na < $from_na} {
        error "the load range $from_na to $to_na nA by $step_na is empty"
    }
    file mkdir $folder
    set image [model::compile $folder]
    set rows {}
    set count [expr {int(round(($to_na - $from_na) / $step_na))}]
    for {set index 0} {$index <= $count} {incr index} {
        set load_na [expr {$from_na + $index * $step_na}]
        set figures [run $image $params_path [expr {1e-9 * $load_na}]]
        puts [format "sweeps: load %g nA, vout %.4f V, efficiency %.2f %%, supply %.4f uA" \
            $load_na [dict get $figures vout_v] [dict get $figures efficiency_pct] [dict get $figures supply_ua]]
        lappend rows [list [format %g $load_na] [format %.5f [dict get $figures vout_v]] \
            [format %.3f [dict get $figures efficiency_pct]] [format %.5f [dict get $figures supply_ua]]]
    }
    set data [file join $folder load.dat]
    write_table $data "load_na vout_v efficiency_pct supply_ua" $rows
    puts "sweeps: wrote $data"
    plot [string map [list @PNG@ $png @DATA@ $data] {
set terminal pngcairo size 800,500 font ",11"
set output "@PNG@"
set xlabel "Load current (nA)"
set ylabel "Efficiency (%)"
set y2label "Supply current (uA)"
set ytics nomirror
set y2tics
set yrange [0:*]
set y2range [0:*]
set grid
set key left top
set title "ronboost model at typical, 1.2 V, 27 C"
plot "@DATA@" using 1:3 with linespoints pointtype 7 title "efficiency", \
     "@DATA@" using 1:4 axes x1y2 with linespoints pointtype 5 title "supply current"
}] $png
}

# Mean regulated vout and target for each fit folder, given as pairs of condition and folder
proc sweeps::conditions {folder png pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2 != 0} {
        error "the conditions must be pairs of a condition and a fit folder"
    }
    foreach {condition fit} $pairs {
        if {![regexp {^(temp|vdd)=(\S+)$} $condition -> name value] || ![string is double -strict $value]} {
            error "$condition is no condition (temp=C or vdd=V)"
        }
    }
    variable load_a
    file mkdir $folder
    set image [model::compile $folder]
    set tables [dict create temp {} vdd {}]
    foreach {condition fit} $pairs {
        regexp {^(temp|vdd)=(\S+)$} $condition -> name value
        set figures [run $image [file join $fit model.params] $load_a]
        puts [format "sweeps: %s %s, vout %.4f V, target %.4f V" $name $value \
            [dict get $figures vout_v] [dict get $figures target_v]]
        dict lappend tables $name [list $value [format %.5f [dict get $figures vout_v]] \
            [format %.5f [dict get $figures target_v]]]
    }
    foreach name {temp vdd} {
        if {[llength [dict get $tables $name]] == 0} {
            error "no point at another $name"
        }
        set data [file join $folder $name.dat]
        write_table $data "$name vout_v target_v" [lsort -real -index 0 [dict get $tables $name]]
        puts "sweeps: wrote $data"
    }
    plot [string map [list @PNG@ $png @TEMP@ [file join $folder temp.dat] @VDD@ [file join $folder vdd.dat]] {
set terminal pngcairo size 900,450 font ",11"
set output "@PNG@"
set multiplot layout 1,2 title "ronboost model, typical process, 200 nA load"
set ylabel "Voltage (V)"
set grid
set key left top
set xlabel "Temperature (C) at 1.2 V"
plot "@TEMP@" using 1:2 with linespoints pointtype 7 title "Vout", \
     "@TEMP@" using 1:3 with linespoints pointtype 5 dashtype 2 title "target"
set xlabel "Supply (V) at 27 C"
plot "@VDD@" using 1:2 with linespoints pointtype 7 title "Vout", \
     "@VDD@" using 1:3 with linespoints pointtype 5 dashtype 2 title "target"
unset multiplot
}] $png
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh model/sweeps.tcl load PARAMS FOLDER PNG FROM_NA TO_NA STEP_NA | conditions FOLDER PNG temp=C|vdd=V FIT_FOLDER ..."
    set mode [lindex $::argv 0]
    set arguments [lrange $::argv 1 end]
    switch -- $mode {
        load {
            if {[llength $arguments] != 6} {
                puts stderr $usage
                exit 2
            }
            set status [catch {sweeps::load {*}$arguments} message]
        }
        conditions {
            if {[llength $arguments] < 4} {
                puts stderr $usage
                exit 2
            }
            set status [catch {sweeps::conditions [lindex $arguments 0] [lindex $arguments 1] [lrange $arguments 2 end]} message]
        }
        default {
            puts stderr $usage
            exit 2
        }
    }
    if {$status} {
        puts stderr "sweeps: $message"
        exit 1
    }
}
