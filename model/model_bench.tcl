# ronboost model bench

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable leaf_cells {rb_replica rb_comparator rb_phases rb_pump rb_reservoir rb_ctrl}
    variable jobs 2
    variable decision_lead_s 10e-9
    variable dec_settle_s 400e-9
    variable replica_step_v 0.05
    variable energy_stop_us 1000.0
    variable energy_from_us 100.0
    variable energy_load_a 200e-9
    variable agreement_periods 3
}

source [file join $model::root benches measure.tcl]

# Read a text file
proc model::slurp {path} {
    if {![file readable $path]} {
        error "file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Expand a deck's includes, dropping those of the leaf cells, which the netlist holds
proc model::flatten {path} {
    variable leaf_cells
    set lines {}
    foreach line [split [slurp $path] "\n"] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            if {[file rootname [file tail $name]] in $leaf_cells} {
                continue
            }
            set included [file join [file dirname $path] $name]
            lappend lines "* from [file tail $name]"
            set lines [concat $lines [flatten $included]]
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Write a run deck: the title, the corner's header and netlist, parameters, then the deck body,
# with its own run length in place of the deck's when stop is given (seconds)
proc model::write_deck {source folder params {stop {}}} {
    file mkdir $folder
    set lines [flatten $source]
    if {$stop ne ""} {
        set index [lsearch -regexp $lines {^\.param tstop=}]
        if {$index < 0} {
            error "[file tail $source] sets no tstop"
        }
        lset lines $index [format ".param tstop=%.6gu" [expr {1e6 * $stop}]]
    }
    set deck [list [lindex $lines 0] \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)"]
    dict for {name value} $params {
        lappend deck ".param $name=$value"
    }
    set deck [concat $deck [lrange $lines 1 end]]
    set path [file join $folder [file tail $source]]
    set channel [open $path w]
    puts $channel [join $deck "\n"]
    close $channel
    return $path
}

# Run decks in their folders, at most two at a time
proc model::run_decks {decks} {
    variable jobs
    set pending $decks
    set running {}
    while {[llength $pending] > 0 || [llength $running] > 0} {
        while {[llength $running] < $jobs && [llength $pending] > 0} {
            set deck [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set folder [file dirname $deck]
            puts "model: running [file tail $deck]"
            set channel [open [list | sh -c "cd '$folder' && exec ngspice -b '[file tail $deck]' > run.log 2>&1"] r]
            lappend running [list $channel $deck]
        }
        set job [lindex $running 0]
        set running [lrange $running 1 end]
        lassign $job channel deck
        if {[catch {close $channel} message]} {
            error "ngspice failed on [file tail $deck] (see [file join [file dirname $deck] run.log]): $message"
        }
        check_log [file join [file dirname $deck] run.log] [file tail $deck]
    }
}

# A run that stopped early or reported an error is a failure
proc model::check_log {log name} {
    set text [slurp $log]
    foreach pattern {{[Tt]imestep too small} {simulation\(s\) aborted} {[Ee]rror:} {doAnalyses:}} {
        if {[regexp $pattern $text line]} {
            error "$name stopped in ngspice ($line), see $log"
        }
    }
}

# Read named measures from an ngspice log
proc model::measures {log names} {
    set text [slurp $log]
    set values [dict create]
    foreach name $names {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "[file tail [file dirname $log]] gave no figure $name"
        }
        dict set values $name $value
    }
    return $values
}

# CPU seconds of an ngspice run
proc model::cpu_seconds {log} {
    set text [slurp $log]
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $text -> seconds] || ![string is double -strict $seconds]} {
        error "$log: no analysis time"
    }
    return $seconds
}

# Least-squares line through points, slope first
proc model::line_fit {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "line fit: [llength $xs] abscissae for [llength $ys] values"
    }
    set count [llength $xs]
    if {$count < 2} {
        error "singular fit: $count point"
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "line fit: $x, $y is no pair of numbers"
        }
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    set spread 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set spread [expr {max($spread, abs($x))}]
    }
    if {$sxx <= (1e-9 * max($spread, 1e-30)) ** 2 * $count} {
        error "singular fit: every abscissa is [format %.6g $mx]"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# Pump slice: charge per edge g (v_open - vout) from charges measured at several vout levels
proc model::slice_fit {volts charges} {
    lassign [line_fit $volts $charges] slope intercept
    set g [expr {-$slope}]
    if {$g <= 0} {
        error "the charge per edge does not fall as vout rises (slope [format %.4g $slope] C/V)"
    }
    return [list $g [expr {$intercept / $g}]]
}

# Supply charge per edge: ratio times the charge delivered, plus a loss
proc model::supply_fit {charges supplies} {
    lassign [line_fit $charges $supplies] ratio loss
    if {$ratio <= 0} {
        error "the supply charge does not rise with the charge delivered (ratio [format %.4g $ratio])"
    }
    return [list $ratio $loss]
}

# Replica: Vgs at the target and the follower's slope above it
proc model::replica_fit {target target_up vrst} {
    variable replica_step_v
    if {$target_up <= $target} {
        error "the replica's vfb does not rise with vout"
    }
    return [list [expr {$target - $vrst}] [expr {$replica_step_v / ($target_up - $target)}]]
}

# Comparator and controller from the waves of their fit deck
proc model::comparator_fit {data ramp_from} {
    variable decision_lead_s
    variable dec_settle_s
    set times [dict get $data time]
    set vdd [lindex [dict get $data v(vdd)] end]
    set half [expr {$vdd / 2.0}]
    set decisions [measure::between [measure::crossings $times [dict get $data v(clk)] $half fall] $ramp_from 1e99]
    if {[llength $decisions] < 2} {
        error "comparator fit: fewer than two decisions on the ramp"
    }

    # Find the first high decision after a low one on the falling ramp
    set previous {}
    set trip {}
    foreach decision $decisions {
        if {$decision + $dec_settle_s > [lindex $times end]} {
            break
        }
        set high [expr {[measure::sample $times [dict get $data v(dec)] [expr {$decision + $dec_settle_s}]] > $half}]
        if {$high && $previous ne "" && !$previous_high} {
            set trip [list $previous $decision]
            break
        }
        set previous $decision
        set previous_high $high
    }
    if {$trip eq ""} {
        error "comparator fit: dec never rose after a low decision on the ramp"
    }

    # Take the offset and the trip midway between the last low and the first high decision
    set offsets {}
    set levels {}
    foreach decision $trip {
        set at [expr {$decision - $decision_lead_s}]
        lappend offsets [expr {[measure::sample $times [dict get $data v(vrst_src)] $at] - [measure::sample $times [dict get $data v(vfb)] $at]}]
        lappend levels [measure::sample $times [dict get $data v(vout)] $at]
    }
    set offset [expr {([lindex $offsets 0] + [lindex $offsets 1]) / 2.0}]
    set trip_vout [expr {([lindex $levels 0] + [lindex $levels 1]) / 2.0}]

    # Time the decision
    set first_high [lindex $trip 1]
    set rises [measure::between [measure::crossings $times [dict get $data v(dec)] $half rise] $first_high [expr {$first_high + $dec_settle_s}]]
    if {[llength $rises] == 0} {
        error "comparator fit: no rise of dec after the decision at [format %.3f [expr {1e6 * $first_high}]] us"
    }
    set delay [expr {[lindex $rises 0] - $first_high}]

    # Find rdy's level, and pgood, which closes the controller's clock gate
    set ready [measure::crossings $times [dict get $data v(rdy)] $half rise]
    if {[llength $ready] == 0} {
        error "comparator fit: rdy never rose"
    }
    set rdy_on [measure::sample $times [dict get $data v(vout)] [lindex $ready 0]]
    set pgood [measure::crossings $times [dict get $data v(pgood)] $half rise]
    if {[llength $pgood] == 0} {
        error "comparator fit: pgood never rose"
    }
    set pgood_at [lindex $pgood 0]
    set open_from 4e-6
    set open_to [expr {$pgood_at - 0.5e-6}]
    set closed_from [expr {$pgood_at + 1e-6}]
    set closed_to [expr {$ramp_from - 0.5e-6}]
    if {$open_to - $open_from < 3e-6 || $closed_to - $closed_from < 2e-6} {
        error "comparator fit: pgood rose at [format %.3f [expr {1e6 * $pgood_at}]] us, too late for the current windows"
    }

    # Average the currents with the gate closed, and the extra charge of each open period
    set closed [expr {-[measure::average $times [dict get $data i(vlogic)] $closed_from $closed_to]}]
    set open [expr {-[measure::average $times [dict get $data i(vlogic)] $open_from $open_to]}]
    set comparator_vdd [expr {-[measure::average $times [dict get $data i(vsupply)] $closed_from $closed_to]}]

    # Take the charge that a rising dec draws from vdd before the gate opens
    # The controller's next-state logic and the comparator's down-shifter switch with dec, while
    # the gate is still closed, so the open periods of the fit do not hold this charge.
    set burst_from [expr {$first_high - 0.1e-6}]
    set burst_to [expr {$first_high + 0.3e-6}]
    set burst 0.0
    foreach name {i(vlogic) i(vsupply)} {
        set burst [expr {$burst - [measure::average $times [dict get $data $name] $burst_from $burst_to] * ($burst_to - $burst_from)}]
    }
    set burst [expr {$burst - ($closed + $comparator_vdd) * ($burst_to - $burst_from)}]
    return [dict create \
        offset_v $offset \
        trip_v $trip_vout \
        delay_s $delay \
        rdy_on_v $rdy_on \
        i_comparator_vout_a [measure::average $times [dict get $data i(vmeter)] $closed_from $closed_to] \
        i_replica_a [measure::average $times [dict get $data i(vmeter_replica)] $closed_from $closed_to] \
        i_comparator_vdd_a $comparator_vdd \
        i_ctrl_closed_a $closed \
        q_ctrl_open_c [expr {($open - $closed) * 1e-6}] \
        q_dec_c $burst]
}

# Pump from the measures of its fit deck, each over two edges
proc model::pump_fit {figures} {
    set idle_vout [dict get $figures i_vout_idle]
    set idle_vdd [expr {-[dict get $figures i_pump_idle] - [dict get $figures i_phases_idle]}]
    set span 2e-6
    foreach slice {reg boost} levels {{low mid top} {top low}} {
        set volts {}
        set charges {}
        set supplies {}
        foreach level $levels {
            set key [expr {$slice eq "boost" ? "boost_$level" : $level}]
            lappend volts [dict get $figures v_$key]
            lappend charges [expr {([dict get $figures q_${slice}_$level] - $idle_vout * $span) / 2.0}]
            lappend supplies [expr {(-[dict get $figures s_${slice}_$level] - [dict get $figures p_${slice}_$level] - $idle_vdd * $span) / 2.0}]
        }
        lassign [slice_fit $volts $charges] g v_open
        lassign [supply_fit $charges $supplies] ratio loss
        dict set result g_${slice}_f $g
        dict set result vopen_${slice}_v $v_open
        dict set result ratio_$slice $ratio
        dict set result loss_${slice}_c $loss
    }
    dict set result i_pump_idle_a [expr {-[dict get $figures i_pump_idle]}]
    dict set result i_phases_idle_a [expr {-[dict get $figures i_phases_idle]}]
    dict set result i_pump_vout_a $idle_vout
    return $result
}

# Pump's share of the output capacitance, and what it draws from vdd, while vout falls
proc model::fall_fit {figures c_out} {
    set slope [expr {([dict get $figures v_fall_from] - [dict get $figures v_fall_to]) / 2e-6}]
    if {$slope <= 0} {
        error "vout does not fall in the pump deck's last window"
    }
    set c_total [expr {([dict get $figures i_vout_fall] - [dict get $figures i_vout_idle]) / $slope}]
    if {$c_total <= 0} {
        error "the output capacitance with the pump is not positive ([format %.4g $c_total] F)"
    }
    set drawn [expr {-[dict get $figures i_pump_fall] - [dict get $figures i_phases_fall] \
        + [dict get $figures i_pump_idle] + [dict get $figures i_phases_idle]}]
    return [list [expr {$c_total - $c_out}] [expr {$drawn / $slope}]]
}

proc model::write_params {path params} {
    set channel [open $path w]
    dict for {name value} $params {
        puts $channel [format "%s %.9g" $name $value]
    }
    close $channel
}

proc model::read_params {path} {
    set params [dict create]
    set number 0
    foreach line [split [string trim [slurp $path]] "\n"] {
        incr number
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$path: line $number is not a name and a number"
        }
        dict set params {*}$line
    }
    if {[dict size $params] == 0} {
        error "$path holds no parameter"
    }
    return $params
}

# Run every fit deck at the corner and write the model's parameter file
proc model::fit {folder} {
    variable root
    set vrst $::env(SIGNOFF_VRST)
    set cpu 0.0

    # Fit the reservoir and the replica
    set reservoir [write_deck [file join $root model fit_reservoir.sp] [file join $folder reservoir] {}]
    set replica [write_deck [file join $root model fit_replica.sp] [file join $folder replica] {}]
    run_decks [list $reservoir $replica]
    set c_out [expr {1e-12 * [dict get [measures [file join $folder reservoir run.log] c_out_pf] c_out_pf]}]
    set follower [measures [file join $folder replica run.log] {target_v target_up_v}]
    lassign [replica_fit [dict get $follower target_v] [dict get $follower target_up_v] $vrst] vgs gain
    set target [dict get $follower target_v]

    # Fit the comparator, controller and pump around the target
    set comparator [write_deck [file join $root model fit_comparator.sp] [file join $folder comparator] [dict create target_fit $target]]
    set pump [write_deck [file join $root model fit_pump.sp] [file join $folder pump] [dict create target_fit $target]]
    run_decks [list $comparator $pump]
    set waves [measure::read_waves [file join $folder comparator fit_comparator.dat] \
        {time v(clk) v(vout) v(vfb) v(vrst_src) v(vdd) v(dec) v(rdy) v(pgood) i(vmeter) i(vmeter_replica) i(vsupply) i(vlogic)}]
    set comparison [comparator_fit $waves 22e-6]
    set names {}
    foreach level {low mid top} {
        lappend names q_reg_$level s_reg_$level p_reg_$level
    }
    foreach level {top low} {
        lappend names q_boost_$level s_boost_$level p_boost_$level v_boost_$level
    }
    lappend names v_low v_mid v_top i_vout_idle i_pump_idle i_phases_idle
    lappend names i_vout_fall i_pump_fall i_phases_fall v_fall_from v_fall_to
    set pump_figures [measures [file join $folder pump run.log] $names]
    set slices [pump_fit $pump_figures]
    lassign [fall_fit $pump_figures $c_out] c_pump c_pump_vdd
    dict set slices c_pump_f $c_pump
    dict set slices c_pump_vdd_f $c_pump_vdd

    foreach part {reservoir replica comparator pump} {
        set cpu [expr {$cpu + [cpu_seconds [file join $folder $part run.log]]}]
    }
    set params [dict create c_out_f $c_out vgs_v $vgs follower_gain $gain]
    foreach name {i_replica_a offset_v delay_s rdy_on_v i_comparator_vout_a i_comparator_vdd_a i_ctrl_closed_a q_ctrl_open_c q_dec_c} {
        dict set params $name [dict get $comparison $name]
    }
    set params [dict merge $params $slices]
    write_params [file join $folder model.params] $params
    write_params [file join $folder corner.params] [dict create vdd $::env(SIGNOFF_VDD) vrst $vrst]
    return [list $params $target [dict get $comparison trip_v] $cpu]
}

# Print the fitted parameters in readable units
proc model::report_fit {params target trip cpu} {
    puts "model: parameters fitted from the block decks, rb_pump from its extracted layout and the other blocks from their schematics"
    set scales {
        c_out_f {fit_c_out_pf 1e12} vgs_v {fit_vgs_mv 1e3} follower_gain {fit_follower_gain 1}
        i_replica_a {fit_i_replica_na 1e9} offset_v {fit_offset_mv 1e3} delay_s {fit_delay_ns 1e9}
        rdy_on_v {fit_rdy_on_v 1} i_comparator_vout_a {fit_i_comparator_vout_na 1e9}
        i_comparator_vdd_a {fit_i_comparator_vdd_na 1e9} i_ctrl_closed_a {fit_i_ctrl_closed_na 1e9}
        q_ctrl_open_c {fit_q_ctrl_open_fc 1e15} g_reg_f {fit_g_reg_ff 1e15} vopen_reg_v {fit_vopen_reg_v 1}
        ratio_reg {fit_ratio_reg 1} loss_reg_c {fit_loss_reg_fc 1e15} g_boost_f {fit_g_boost_ff 1e15}
        vopen_boost_v {fit_vopen_boost_v 1} ratio_boost {fit_ratio_boost 1} loss_boost_c {fit_loss_boost_fc 1e15}
        i_pump_idle_a {fit_i_pump_idle_na 1e9} i_phases_idle_a {fit_i_phases_idle_na 1e9}
        i_pump_vout_a {fit_i_pump_vout_na 1e9} c_pump_f {fit_c_pump_pf 1e12} c_pump_vdd_f {fit_c_pump_vdd_pf 1e12}
        q_dec_c {fit_q_dec_fc 1e15}
    }
    foreach {name scale} $scales {
        lassign $scale label factor
        puts [format "%s = %.6g" $label [expr {$factor * [dict get $params $name]}]]
    }
    puts [format "fit_target_v = %.6g" $target]
    puts [format "fit_trip_v = %.6g" $trip]
    puts [format "fit_cpu_s = %.4g" $cpu]
}

# Compile the model with the controller's RTL and the kit's clock gate
proc model::compile {folder} {
    variable root
    set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set image [file join $folder rb_model.vvp]
    set sources [list [file join $root model rb_model.sv] [file join $root model rb_model_tb.sv] \
        [file join $root rtl rb_ctrl.sv] [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -s rb_model_tb -o $image {*}$sources 2>@1} message] || ![file exists $image]} {
        error "iverilog failed: [string range $message 0 2000]"
    }
    return $image
}

# Run the model bench in Icarus and return what it printed
proc model::simulate {image args} {
    if {[catch {exec vvp -n $image {*}$args 2>@1} output]} {
        error "the model stopped in vvp: [string range $output end-2000 end]"
    }
    if {[string match "*FATAL*" $output] || [string match "*fatal*" $output]} {
        error "the model stopped: $output"
    }
    if {![regexp {rb_model_tb: stopped at} $output]} {
        error "the model did not run to its end: $output"
    }
    return $output
}

# Read the window totals that the model bench prints
proc model::totals {output} {
    set result [dict create]
    foreach name {supply_charge_c supply_energy_j load_energy_j vout_mean_v} {
        if {![regexp -line "^$name (\\S+)" $output -> value] || ![string is double -strict $value]} {
            error "the model printed no $name"
        }
        dict set result $name $value
    }
    return $result
}

# The precharge level and the run length of the regulation deck at this supply
proc model::deck_setting {deck name vdd} {
    if {![regexp -line "^\\.param $name=\\{(.*)\\}" [slurp $deck] -> body]} {
        error "$deck sets no $name"
    }
    regsub -all {vdd} $body $vdd body
    regsub -all {([0-9.]+)u\M} $body {\1e-6} body
    return [expr $body]
}

# Length of the transistor run for the agreement. The regulation deck runs long enough for five
# pulse periods after its loop settles; the agreement needs three, which end at 28.5, 23.5 and
# 33.5 us at typ, slow and fast in the regulation deck's runs (signoff sim signoff/ronboost.toml
# regulation --corner C --samples 0 on commit 985ef4f) and at 29.5, 21.5 and 32.5 us in the
# model's (the CI run of commit 0eeec6b). Each stop leaves 1.5 us or more to spare.
proc model::agreement_stop {vdd} {
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "the supply is no positive number: $vdd"
    }
    if {$vdd < 1.1} {
        return 25.5e-6
    }
    if {$vdd > 1.3} {
        return 35e-6
    }
    return 31e-6
}

# Measure regulation as the regulation bench does, over all whole pulse periods after the loop
# settles (at least the given count), on transistor or model waves
proc model::regulation {path {periods {}}} {
    set columns {time v(clk) v(vout) v(xdut.vfb) v(vrst_src) v(vdd_src) v(xdut.sr) v(xdut.sb) v(xdut.dec) v(pgood) i(vsupply) i(vload) v(precharge_gate)}
    set data [measure::read_waves $path $columns]
    set edges [measure::pump_edges $data]
    set settled [measure::first_low_decision $data [measure::switch_open $data]]
    lassign [measure::pulse_window $edges $settled 1e99 $periods] from to
    set figures [measure::regulation $data $from $to]
    dict set figures vout_v [expr {[dict get $figures target_v] + [dict get $figures error_mv] / 1000.0}]
    dict set figures efficiency_pct [measure::efficiency $data $from $to]
    dict set figures from_us [expr {1e6 * $from}]
    dict set figures to_us [expr {1e6 * $to}]
    return $figures
}

proc model::report {prefix figures} {
    foreach name {vout_v target_v error_mv ripple_mv efficiency_pct from_us to_us} {
        puts [format "%s_%s = %.6g" $prefix $name [dict get $figures $name]]
    }
}

# Fit, run the model and the transistors at the corner, and compare mean regulated vout
proc model::agreement {folder} {
    variable root
    variable agreement_periods
    set started [clock milliseconds]
    set vdd $::env(SIGNOFF_VDD)
    set deck_source [file join $root benches regulation.sp]
    set stop [agreement_stop $vdd]

    # Run the regulation deck, to the agreement's stop, beside the fits, or before them with one job
    set regulation [write_deck $deck_source [file join $folder regulation] {} $stop]
    if {$model::jobs == 1} {
        run_decks [list $regulation]
        set fitted [fit $folder]
    } else {
        set channel [open [list | sh -c "cd '[file dirname $regulation]' && exec ngspice -b regulation.sp > run.log 2>&1"] r]
        puts "model: running regulation.sp"
        set model::jobs 1
        set failure [catch {fit $folder} fitted]
        set model::jobs 2
        if {[catch {close $channel} message]} {
            error "ngspice failed on regulation.sp (see [file join $folder regulation run.log]): $message"
        }
        if {$failure} {
            error $fitted
        }
    }
    lassign $fitted params target trip cpu
    report_fit $params $target $trip $cpu
    check_log [file join $folder regulation run.log] regulation.sp
    set regulation_cpu [cpu_seconds [file join $folder regulation run.log]]

    # Measure the transistors
    puts "model: the transistor run has rb_pump from its extracted layout and the other blocks from their schematics"
    set transistors [regulation [file join $folder regulation waves.dat] $agreement_periods]
    report extracted $transistors

    # Run the model over the same time with the same precharge
    set precharge [expr {[deck_setting $deck_source target $vdd] - 0.09}]
    set image [compile $folder]
    puts "model: running the real-number model in Icarus"
    simulate $image +params=[file join $folder model.params] +waves=[file join $folder model_waves.dat] \
        +vdd=$vdd +vrst=$::env(SIGNOFF_VRST) +precharge_v=$precharge +stop_us=[expr {1e6 * $stop}]
    set modelled [regulation [file join $folder model_waves.dat] $agreement_periods]
    report model $modelled

    puts [format "vout_error_mv = %.4f" [expr {1000.0 * ([dict get $modelled vout_v] - [dict get $transistors vout_v])}]]
    puts [format "cost_fit_cpu_s = %.4g" $cpu]
    puts [format "cost_regulation_cpu_s = %.4g" $regulation_cpu]
    puts [format "cost_cpu_s = %.4g" [expr {$cpu + $regulation_cpu}]]
    puts [format "cost_wall_s = %.4g" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# Supply energy at one corner with the tracked target and with another corner's target
proc model::energy {params_path fixed_params_path folder} {
    variable energy_stop_us
    variable energy_from_us
    variable energy_load_a
    set params [read_params $params_path]
    set fixed [read_params $fixed_params_path]
    foreach name {vgs_v c_out_f} {
        if {![dict exists $params $name] || ![dict exists $fixed $name]} {
            error "a parameter file has no $name"
        }
    }
    file mkdir $folder
    set image [compile $folder]
    set tracked_path [file join $folder tracked.params]
    set fixed_path [file join $folder fixed.params]
    write_params $tracked_path $params
    write_params $fixed_path [dict merge $params [dict create vgs_fixed_v [dict get $fixed vgs_v]]]
    set corner [read_params [file join [file dirname $params_path] corner.params]]
    set vdd [dict get $corner vdd]
    set vrst [dict get $corner vrst]
    set common [list +vdd=$vdd +vrst=$vrst +iload=$energy_load_a \
        +stop_us=$energy_stop_us +from_us=$energy_from_us +to_us=[expr {$energy_stop_us - 1.0}]]
    set results [dict create]
    foreach run {tracked fixed} path [list $tracked_path $fixed_path] {
        set target [expr {$vrst + [dict get [read_params $path] [expr {$run eq "fixed" ? "vgs_fixed_v" : "vgs_v"}]]}]
        puts "model: running the model with the $run target"
        set output [simulate $image +params=$path +precharge_v=[expr {$target - 0.09}] {*}$common]
        dict set results $run [totals $output]
    }
    puts "model: supply energy of the real-number model over [expr {$energy_stop_us - 1.0 - $energy_from_us}] us at [expr {1e9 * $energy_load_a}] nA"
    foreach run {tracked fixed} {
        set totals [dict get $results $run]
        puts [format "model_%s_vout_v = %.5f" $run [dict get $totals vout_mean_v]]
        puts [format "model_%s_energy_nj = %.5f" $run [expr {1e9 * [dict get $totals supply_energy_j]}]]
        puts [format "model_%s_efficiency_pct = %.3f" $run [expr {100.0 * [dict get $totals load_energy_j] / [dict get $totals supply_energy_j]}]]
    }
    set saving [expr {100.0 * (1.0 - [dict get $results tracked supply_energy_j] / [dict get $results fixed supply_energy_j])}]
    puts [format "model_energy_saving_pct = %.3f" $saving]
    return $saving
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh model/model_bench.tcl agreement | fit | energy PARAMS FIXED_PARAMS FOLDER"

    # Allow one ngspice run at a time beside other work
    if {[info exists ::env(MODEL_JOBS)]} {
        if {$::env(MODEL_JOBS) ni {1 2}} {
            puts stderr "model: MODEL_JOBS must be 1 or 2"
            exit 2
        }
        set model::jobs $::env(MODEL_JOBS)
    }
    set mode [lindex $::argv 0]
    if {$mode in {agreement fit}} {
        foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VRST} {
            if {![info exists ::env($name)]} {
                puts stderr "model: $name is not set"
                exit 2
            }
        }
    }
    switch -- $mode {
        agreement {
            set status [catch {model::agreement $::env(SIGNOFF_DIR)} message]
        }
        fit {
            set status [catch {model::report_fit {*}[model::fit $::env(SIGNOFF_DIR)]} message]
        }
        energy {
            if {[llength $::argv] != 4} {
                puts stderr $usage
                exit 2
            }
            set status [catch {model::energy {*}[lrange $::argv 1 end]} message]
        }
        default {
            puts stderr $usage
            exit 2
        }
    }
    if {$status} {
        puts stderr "model: $message"
        exit 1
    }
}
