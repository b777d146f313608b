# ronboost block benches at the crossings

namespace eval crossings {
    variable benches {replica comparator pump phases ctrl}
    variable jobs 2

    # The pump bench picks its held vout from the supply, so at these cases it runs once more
    # with vout held at the replica's target of the same case.
    variable held {fast_hot_1v08}

    # The typical case is run beside the crossings as a reference.
    variable cases {
        typ {process tt vdd 1.2 temp 27 passives typ}
        slow_cold_bcs {process ss vdd 1.08 temp 0 passives bcs}
        fast_hot_1v08 {process ff vdd 1.08 temp 70 passives bcs}
        fast_cold_1v32 {process ff vdd 1.32 temp 0 passives bcs}
    }

    # Checks as {figure kind limit cases reason}, kind max, min or equal
    variable checks {
        replica {
            {target_v max 3.0 * "the slow headroom rests on a target of at most 3.0 V"}
            {target_v min 2.525 * "the band's lower edge stays above rdy's 2.45 V ceiling"}
        }
        comparator {
            {vfb_err_mv max 5 * "vfb within 5 mV of its settled value at each decision"}
            {rdy_on_v max 2.45 * "rdy rises at no more than 2.45 V"}
            {rdy_margin_v min 0 * "rdy rises above the lowest Vout that decides correctly"}
            {rdy_early_v max 0.54 * "rdy low while vout ramps up, below half of 1.08 V"}
            {offset_mv max 25 * "offset 20 mV and kickback 5 mV of the regulation budget"}
            {offset_mv min -25 * "offset 20 mV and kickback 5 mV of the regulation budget"}
            {delay_ns max 500 * "dec settled before the rising edge that registers it"}
            {stress_v max 3.3 * "no terminal pair of an sg13_hv device above 3.3 V"}
        }
        pump {
            {q_reg_pc max 1.2 * "regulation slice charge per edge, 40 mV on 29.7 pF"}
            {i_reg_ua min 0.37 {slow_cold_bcs fast_hot_1v08} "headroom at 1.08 V, regulation slice alone"}
            {i_both_ua min 0.7 {slow_cold_bcs fast_hot_1v08} "headroom at 1.08 V, both slices at the top of the band"}
            {stress_v max 3.3 * "no terminal pair of an sg13_hv device above 3.3 V"}
        }
        phases {
            {dead_min_ns min 0 * "non-overlapping phases"}
            {runt_ns min 900 * "every phase complete, a clock period less its dead times"}
            {frozen equal 0 * "no slice held in the dead time"}
        }
        ctrl {
            {ctrl_vdd_na max 100 {typ} "controller budget at typical"}
            {ctrl_vdd_na max 330 {fast_hot_1v08 fast_cold_1v32} "controller budget at fast"}
            {reset_edges equal 0 * "sequence count of the three sign-off corners"}
            {startup_sr_edges equal 6 * "sequence count of the three sign-off corners"}
            {startup_sb_edges equal 6 * "sequence count of the three sign-off corners"}
            {handover_sr_edges equal 5 * "sequence count of the three sign-off corners"}
            {handover_sb_edges equal 2 * "sequence count of the three sign-off corners"}
            {arming_sr_edges equal 6 * "sequence count of the three sign-off corners"}
            {arming_sb_edges equal 0 * "sequence count of the three sign-off corners"}
            {pgood_rise_edge equal 23 * "sequence count of the three sign-off corners"}
            {full_sb_edges equal 2 * "sequence count of the three sign-off corners"}
            {regulation_sr_per_dec_high equal 1 * "sequence count of the three sign-off corners"}
            {regulation_sb_edges equal 0 * "sequence count of the three sign-off corners"}
            {regulation_gate_open equal 8 * "sequence count of the three sign-off corners"}
            {pgood_fall_edge equal 50 * "sequence count of the three sign-off corners"}
            {rdy_low_sr_edges equal 4 * "sequence count of the three sign-off corners"}
            {rdy_low_sb_edges equal 4 * "sequence count of the three sign-off corners"}
        }
    }

    # Figures shown beside the checked ones
    variable shown {
        replica {vgs_mv ifollow_a}
        comparator {dec_min_v ivout_na ivdd_na}
        pump {q_boost_pc ratio_reg pump_eff_pct}
        phases {dead_max_ns iphases_na}
        ctrl {ctrl_idle_na sr_clk_to_q_ns ctrl_transistors}
    }

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# Read a small text file, failing plainly when it is missing
proc crossings::slurp {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Take the simulator options from the [spice] table of the sign-off configuration
proc crossings::spice_options {config} {
    set section ""
    foreach line [split [slurp $config] "\n"] {
        set line [string trim $line]
        if {[regexp {^\[+([^\]]+)\]+$} $line -> section]} {
            continue
        }
        if {$section eq "spice" && [regexp {^options\s*=\s*"([^"]*)"} $line -> options]} {
            return $options
        }
    }
    error "$config has no options in its \[spice\] table"
}

# Take the parameters of the first corner of the limits file, as name value pairs
proc crossings::corner_params {limits} {
    set text [slurp $limits]
    if {![regexp {(?n)^\s*params\s*=\s*\{([^\}]*)\}} $text -> body]} {
        error "$limits has no corner params"
    }
    set params {}
    foreach entry [split $body ,] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $entry -> name value]} {
            error "$limits: cannot read the corner parameter '$entry'"
        }
        lappend params $name $value
    }
    return $params
}

# Write the model, option and parameter lines of one case
# A seed of 1 or more loads the kit's mismatch sections, as a sign-off sample does.
proc crossings::header {models case options params {seed 0}} {
    foreach key {process vdd temp passives} {
        if {![dict exists $case $key]} {
            error "the case lacks $key"
        }
    }
    set process [dict get $case process]
    set passives [dict get $case passives]
    if {$process ni {tt ss ff sf fs}} {
        error "unknown process $process"
    }
    if {$passives ni {typ bcs wcs}} {
        error "unknown passive corner $passives"
    }
    set end [expr {$seed > 0 ? "_mismatch" : ""}]
    set diode [expr {$process in {ss ff} ? $process : "tt"}]
    set lines {}
    foreach {file section} [list MOSlv mos_$process$end MOShv mos_$process$end RES res_$passives$end \
            CAP cap_$passives$end HBT hbt_$passives$end DIO dio_$diode] {
        lappend lines ".lib $models/corner$file.lib $section"
    }
    lappend lines ".include $models/sg13g2_bondpad.lib"
    lappend lines ".option seed=[expr {$seed > 0 ? $seed : 1}] $options"
    lappend lines ".temp [dict get $case temp]"
    lappend lines ".param vdd=[dict get $case vdd]"
    foreach {name value} $params {
        lappend lines ".param $name=$value"
    }
    return [join $lines "\n"]
}

# List the kit's device subcircuits, which a schematic may place as M, R, C, D or Q elements
proc crossings::kit_devices {models} {
    set devices {}
    foreach path [glob -nocomplain -directory $models *.lib] {
        foreach {-> name} [regexp -all -inline -line {^\s*\.subckt\s+(\S+)} [slurp $path]] {
            lappend devices [string tolower $name]
        }
    }
    if {![llength $devices]} {
        error "no device subcircuits in $models"
    }
    return [lsort -unique $devices]
}

# Place a kit device written the schematic way as the subcircuit instance that ngspice needs
proc crossings::element {line devices} {
    set first [string index [string trimleft $line] 0]
    if {$first eq "" || [string first [string toupper $first] "MRCDQ"] < 0} {
        return $line
    }
    regsub {\s+(\$\s|;).*$} $line "" line
    set positional [lmap word [regexp -all -inline {\S+} $line] {
        if {[string first = $word] >= 0} continue
        set word
    }]
    if {[string tolower [lindex $positional end]] in $devices} {
        return "X[string trimleft $line]"
    }
    return $line
}

# Read a file of the project with its own includes written out in place
# Includes outside the project (the kit's) stay as absolute includes.
proc crossings::expand {path root devices {parents {}}} {
    if {$path in $parents} {
        error "$path includes itself"
    }
    set text [string map [list "\n+" " "] [slurp $path]]
    set lines {}
    set body [split $text "\n"]

    # Keep a deck's title line as it is
    if {![llength $parents]} {
        set body [lassign $body title]
        lappend lines $title
    }
    foreach line $body {
        if {[regexp -nocase {^\s*\.(include|inc|lib)\s+["']?([^"'\s]+)["']?} $line -> card file]} {
            if {[string tolower $card] eq "lib"} {
                error "$path loads a model library of its own: $line"
            }
            set file [string map [list "\$ROOT" $root "\${ROOT}" $root] $file]
            if {[file pathtype $file] ne "absolute"} {
                set file [file normalize [file join [file dirname $path] $file]]
            }
            if {![file readable $file]} {
                error "$path includes $file, which is missing"
            }
            if {[string first "$root/" $file] == 0} {
                lappend lines "* $file"
                lappend lines {*}[expand $file $root $devices [list {*}$parents $path]]
            } else {
                lappend lines ".include $file"
            }
            continue
        }
        lappend lines [element $line $devices]
    }
    return $lines
}

# Turn a bench into a deck that runs on its own, with the project's files written out in it
proc crossings::deck {root bench header cells devices} {
    set path [file join $root benches $bench.sp]
    set lines [expand $path $root $devices]
    set title [string trim [lindex $lines 0]]
    if {$title eq "" || [string index $title 0] eq "."} {
        error "$path has no title line"
    }
    return [join [list "$title, generated for a crossing" $header ".include $cells" {*}[lrange $lines 1 end]] "\n"]
}

# List the figures that a deck prints, from its measures and echoes
proc crossings::deck_figures {text} {
    set names {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.meas\w*\s+\w+\s+(\w+)} $line -> name]
                || [regexp {^\s*echo\s+"(\w+)\s*=} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return [lsort -unique $names]
}

# Read one run's log into {status figures message}
# status is ok, stopped (ngspice gave up in the transient) or failed (any other error).
proc crossings::read_log {log names} {
    variable number
    set text [slurp $log]
    if {[string trim $text] eq ""} {
        error "$log is empty"
    }
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp "^\\s*(\[A-Za-z_\]\\w*)\\s*=\\s*($number)(\\s|,|$)" $line -> name value]} {
            set name [string tolower $name]
            if {$name in $names} {
                dict set figures $name $value
            }
        }
    }
    set status ok
    set message ""
    if {[regexp {Timestep too small[^\n]*} $text stop]} {
        set status stopped
        set message "timestep too small"
        if {[regexp "time = ($number)" $stop -> time]} {
            append message [format " at %.4f us" [expr {$time * 1e6}]]
        }
        if {[regexp {trouble with node "?([^"\s]+)"?} $text -> node]} {
            append message ", node $node"
        }
    } elseif {[regexp -line {^\s*(Error|ERROR|Fatal|FATAL)\b[^\n]*|simulation\(s\) aborted} $text line]
            && ![regexp -nocase {measure} $line]} {
        set status failed
        set message [string trim $line]
    } elseif {[dict size $figures] == 0} {
        set status failed
        set message "no figure was printed"
    }
    return [list $status $figures $message]
}

# Judge one run against the checks of its bench: a list of {figure value verdict limit reason}
proc crossings::judge {bench case figures} {
    variable checks
    if {![dict exists $checks $bench]} {
        error "no checks for bench $bench"
    }
    set verdicts {}
    foreach check [dict get $checks $bench] {
        lassign $check figure kind limit cases reason
        if {$cases ne "*" && $case ni $cases} {
            continue
        }
        set sign [dict get {max "at most" min "at least" equal "exactly"} $kind]
        if {![dict exists $figures $figure]} {
            lappend verdicts [list $figure "" "no value" "$sign $limit" $reason]
            continue
        }
        set value [dict get $figures $figure]
        switch -- $kind {
            max {set met [expr {$value <= $limit}]}
            min {set met [expr {$value >= $limit}]}
            equal {set met [expr {$value == $limit}]}
            default {error "unknown kind of check $kind"}
        }
        lappend verdicts [list $figure $value [expr {$met ? "met" : "missed"}] "$sign $limit" $reason]
    }
    return $verdicts
}

# Start a plain ngspice run in its folder, returning at once
proc crossings::launch {folder} {
    set script "cd '$folder' && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 /usr/bin/time -f %U -o cpu_s ngspice -b deck.sp > run.log 2>&1; echo \$? > exit_code"
    exec sh -c $script &
}

# Find the kit's files and the project's simulator settings
proc crossings::setup {root} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set models [file join $kit libs.tech ngspice models]
    dict create models $models \
        cells [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice] \
        init [file join $kit libs.tech ngspice .spiceinit] \
        options [spice_options [file join $root signoff ronboost.toml]] \
        params [corner_params [file join $root signoff ronboost.limits.toml]] \
        devices [kit_devices $models]
}

# Write one run's folder: the deck, and the kit's start-up file held to one thread
proc crossings::prepare {folder text init} {
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $text
    close $channel
    file copy -force $init [file join $folder .spiceinit]
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
}

# Run prepared folders with at most $jobs at once
proc crossings::run_queue {queue} {
    variable jobs
    set running {}
    set total [llength $queue]
    set done 0
    while {[llength $queue] || [llength $running]} {
        while {[llength $running] < $jobs && [llength $queue]} {
            set queue [lassign $queue folder]
            puts "crossings: starting [file tail [file dirname $folder]] [file tail $folder]"
            launch $folder
            lappend running $folder
        }
        after 1000
        set still {}
        foreach folder $running {
            if {[file exists [file join $folder exit_code]]} {
                incr done
                puts "crossings: finished [file tail [file dirname $folder]] [file tail $folder] ($done of $total)"
            } else {
                lappend still $folder
            }
        }
        set running $still
    }
}

# Write every deck of the crossings, then run them
proc crossings::run {root out {only {}}} {
    variable benches
    variable cases
    set kit [setup $root]
    set queue {}
    dict for {name case} $cases {
        if {$only ne {} && $name ni $only} {
            continue
        }
        set header [header [dict get $kit models] $case [dict get $kit options] [dict get $kit params]]
        foreach bench $benches {
            set folder [file join $out $name $bench]
            prepare $folder [deck $root $bench $header [dict get $kit cells] [dict get $kit devices]] [dict get $kit init]
            lappend queue $folder
        }
    }
    run_queue $queue

    # rerun the pump at the case's own target
    variable held
    set queue {}
    foreach name $held {
        if {![dict exists $cases $name] || ($only ne {} && $name ni $only)} {
            continue
        }
        set replica [file join $out $name replica]
        lassign [read_log [file join $replica run.log] {target_v}] status figures
        set folder [file join $out $name pump_own_target]
        if {![dict exists $figures target_v]} {
            puts "crossings: $name has no replica target, so the pump is not rerun at it"
            continue
        }
        set target [format %.3f [dict get $figures target_v]]
        set header [header [dict get $kit models] [dict get $cases $name] [dict get $kit options] [dict get $kit params]]
        set text [deck $root pump $header [dict get $kit cells] [dict get $kit devices]]
        prepare $folder [hold $text $target] [dict get $kit init]
        lappend queue $folder
    }
    run_queue $queue
}

# Replace the pump bench's held vout by a fixed one
proc crossings::hold {text target} {
    if {![regsub -line {^\.param vtarget\s*=.*$} $text ".param vtarget = $target" text]} {
        error "the pump bench has no .param vtarget line to replace"
    }
    return $text
}

# Collect every run of a folder into {case {bench {status figures message cpu}}}
proc crossings::collect {root out} {
    variable benches
    variable cases
    set results [dict create]
    dict for {name case} $cases {
        foreach bench $benches {
            set folder [file join $out $name $bench]
            if {![file exists [file join $folder deck.sp]]} {
                continue
            }
            set names [deck_figures [slurp [file join $folder deck.sp]]]
            if {![file exists [file join $folder run.log]]} {
                set result [list failed {} "the run left no log"]
            } else {
                set result [read_log [file join $folder run.log] $names]
            }
            set code [string trim [expr {[file exists [file join $folder exit_code]] ? [slurp [file join $folder exit_code]] : "none"}]]
            if {[lindex $result 0] eq "ok" && $code ne "0"} {
                set result [lreplace $result 0 0 failed]
                lset result 2 "ngspice exit code $code"
            }
            set cpu ""
            if {[file exists [file join $folder cpu_s]]} {
                regexp {[0-9.]+} [slurp [file join $folder cpu_s]] cpu
            }
            dict set results $name $bench [list {*}$result $cpu]
        }
        set folder [file join $out $name pump_own_target]
        if {[file exists [file join $folder deck.sp]]} {
            set text [slurp [file join $folder deck.sp]]
            regexp -line {^\.param vtarget = (\S+)$} $text -> target
            set result [expr {[file exists [file join $folder run.log]] ?
                [read_log [file join $folder run.log] [deck_figures $text]] : [list failed {} "the run left no log"]}]
            set cpu ""
            if {[file exists [file join $folder cpu_s]]} {
                regexp {[0-9.]+} [slurp [file join $folder cpu_s]] cpu
            }
            dict set results $name pump_own_target [list {*}$result $cpu $target]
        }
    }
    return $results
}

# Format a figure for a table
proc crossings::show {value} {
    if {$value eq ""} {
        return "no value"
    }
    if {$value == round($value) && abs($value) < 1e6} {
        return [expr {int(round($value))}]
    }
    return [format %.4g $value]
}

# Write the table of one block as RST lines
proc crossings::block_table {bench results} {
    variable cases
    variable checks
    variable shown
    variable held

    # one column a checked figure, and one for every sequence count
    set checked {}
    foreach check [dict get $checks $bench] {
        lassign $check figure kind limit where reason
        set column [expr {[string match "sequence count*" $reason] ? "sequence counts" : $figure}]
        if {$column ni $checked} {
            lappend checked $column
        }
    }
    set columns [list {*}$checked {*}[dict get $shown $bench]]
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    lappend lines "   * - Case"
    foreach column $columns {
        lappend lines [expr {$column eq "sequence counts" ? "     - sequence counts" : "     - ``$column``"}]
    }
    lappend lines "     - CPU s"

    # rows of the cases, then those rerun at their own target
    set rows {}
    dict for {name case} $cases {
        if {[dict exists $results $name $bench]} {
            lappend rows [list $name $name [dict get $results $name $bench]]
        }
    }
    dict for {name case} $cases {
        if {[dict exists $results $name ${bench}_own_target]} {
            set result [dict get $results $name ${bench}_own_target]
            lappend rows [list "$name, vout held at [lindex $result 4] V" $name [lrange $result 0 3]]
        }
    }

    set misses {}
    foreach row $rows {
        lassign $row label name result
        lassign $result status figures message cpu
        set verdicts [judge $bench $name $figures]
        lappend lines "   * - $label"
        foreach column $columns {
            set marks {}
            if {$column eq "sequence counts"} {
                set differ {}
                foreach verdict $verdicts {
                    lassign $verdict figure value verdict limit reason
                    if {[string match "sequence count*" $reason]} {
                        lappend marks $verdict
                        if {$verdict ne "met"} {
                            lappend differ "$figure [show $value]"
                            lappend misses [list $label $figure [show $value] $limit $reason $verdict]
                        }
                    }
                }
                set cell [expr {[llength $differ] ? [join $differ ", "] : "as expected"}]
            } else {
                set cell [show [expr {[dict exists $figures $column] ? [dict get $figures $column] : ""}]]
                foreach verdict $verdicts {
                    lassign $verdict figure value verdict limit reason
                    if {$figure eq $column && $verdict ne "no value"} {
                        lappend marks $verdict
                    }
                    if {$figure eq $column && $verdict ne "met"} {
                        lappend misses [list $label $figure [show $value] $limit $reason $verdict]
                    }
                }
            }
            if {"missed" in $marks} {
                append cell " (missed)"
            } elseif {"met" in $marks} {
                append cell " (met)"
            }
            lappend lines "     - $cell"
        }
        lappend lines "     - [expr {$cpu eq "" ? "" : [format [expr {$cpu < 10 ? "%.1f" : "%.0f"}] $cpu]}]"
        if {$status ne "ok"} {
            lappend misses [list $label run "" "" $message $status]
        }
    }
    return [list $lines [lsort -unique $misses]]
}

# Write the document from the collected results
proc crossings::write_doc {path results source command} {
    variable benches
    variable cases
    variable checks
    set titles {
        replica "Replica"
        comparator "Comparator"
        pump "Pump"
        phases "Phases"
        ctrl "Controller"
    }
    set lines {}
    lappend lines "Block benches at the crossings" "==============================" ""
    lappend lines {*}[split [string trim {
The corners of the sign-off run pair each process with its own supply, temperature and passive
corner. The ranges also allow three crossings of them, so each block's shortest bench is run
once at each crossing, outside CI, before the corners count as closed. The typical case is run
with the same generated decks as a reference.
    }] "\n"] ""
    lappend lines ".. list-table::" "   :header-rows: 1" "" \
        "   * - Case" "     - Process" "     - vdd" "     - Temperature" "     - Passives"
    dict for {name case} $cases {
        lappend lines "   * - $name" "     - [dict get $case process]" "     - [dict get $case vdd] V" \
            "     - [dict get $case temp] C" "     - [dict get $case passives]"
    }
    lappend lines ""
    lappend lines {*}[split [string trim "
No corner of the sign-off configuration holds these cases, and \`\`signoff sim\`\` runs only the
corners that the configuration names, so \`\`benches/crossings.tcl\`\` writes a plain ngspice deck for
each case and bench. Each deck loads the kit's corner sections (cornerMOSlv, cornerMOShv, cornerRES,
cornerCAP, cornerHBT and cornerDIO), sets the temperature, vdd and the corner parameter vrst, and
takes the simulator options of the sign-off configuration. The bench and the cells that it
includes are written out in the deck, with each kit device placed as the subcircuit instance
that the kit's ngspice models need. ngspice runs on one thread with the kit's start-up file
copied beside the deck, at most two runs at a time. At the typical corner these decks gave the
same figures as \`\`signoff sim\`\`, within 0.1 %, for all five benches.

The pump and phases benches hold vout at a level that they pick from the supply, the slow target
(2.83 V) at 1.08 V and the fast one (2.56 V) at 1.32 V. At fast_hot_1v08 they therefore hold
2.83 V, above the fast process's own target (the replica's \`\`target_v\`\` below), which is the
harder case for the headroom checks and the easier one for the charge per edge, so the pump bench
runs there once more with vout held at that case's replica target, in a row of its own. At
fast_cold_1v32 they hold 2.56 V, below the target of a cold fast process, which is the harder
case for the charge per edge.

The figures below come from \`\`$command\`\` on $source. The pump bench printed no
\`\`stress_v\`\` between the rebuild of the pump drive and commit 0a60be4, and a run of those commits gives that figure no value. To run it again, use \`\`make crossings CROSSINGS_OUT=FOLDER\`\`, which
writes this file.
    "] "\n"] ""
    lappend lines "Checks" "------" ""
    lappend lines {*}[split [string trim {
Each checked figure is judged against the budget or limit of the plan that its bench serves.
A figure marked "no value" was not printed, which counts as missed.
    }] "\n"] ""
    lappend lines ".. list-table::" "   :header-rows: 1" "" \
        "   * - Bench" "     - Figure" "     - Limit" "     - Cases" "     - Reason"
    foreach bench $benches {
        set seen {}
        foreach check [dict get $checks $bench] {
            lassign $check figure kind limit where reason
            set sign [dict get {max "at most" min "at least" equal "exactly"} $kind]
            if {$kind eq "equal" && [string match "sequence count*" $reason]} {
                if {"sequence" in $seen} continue
                lappend seen sequence
                lappend lines "   * - $bench" "     - sequence counts" "     - as at the three sign-off corners" \
                    "     - every case" "     - each edge count of the scripted sequence"
                continue
            }
            lappend lines "   * - $bench" "     - ``$figure``" "     - $sign $limit" \
                "     - [expr {$where eq "*" ? "every case" : [join $where ", "]}]" "     - $reason"
        }
    }
    lappend lines ""
    set all_misses {}
    foreach bench $benches {
        set title [dict get $titles $bench]
        lappend lines $title [string repeat - [string length $title]] ""
        lassign [block_table $bench $results] table misses
        lappend lines {*}$table ""
        foreach miss $misses {
            lappend all_misses [list $bench {*}$miss]
        }
    }
    lappend lines "Misses and stops" "----------------" ""
    if {![llength $all_misses]} {
        lappend lines "Every checked figure was met and every run finished." ""
    } else {
        lappend lines ".. list-table::" "   :header-rows: 1" "" \
            "   * - Bench" "     - Case" "     - Figure" "     - Value" "     - Limit" "     - Outcome"
        foreach miss $all_misses {
            lassign $miss bench name figure value limit reason verdict
            if {$figure eq "run"} {
                lappend lines "   * - $bench" "     - $name" "     - the run" "     - " "     - " "     - $verdict: $reason"
            } else {
                lappend lines "   * - $bench" "     - $name" "     - ``$figure``" "     - $value" "     - $limit" "     - $verdict"
            }
        }
        lappend lines ""
    }
    set channel [open $path w]
    puts -nonewline $channel [join $lines "\n"]
    close $channel
}

# Name the commit of the circuits, and say whether they differ from it
proc crossings::commit {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return "a tree outside git"
    }
    set changed [exec git -C $root status --porcelain -- circuits benches rtl signoff]
    if {[string trim $changed] ne ""} {
        return "commit $commit with uncommitted changes in circuits, benches, rtl or signoff"
    }
    return "commit $commit"
}

# Read the command line shared by the crossing and mismatch scripts
proc crossings::command_line {script tag} {
    if {[llength $::argv] < 2 || [lindex $::argv 0] ni {run report}} {
        puts stderr "usage: tclsh benches/$script run OUT \[JOBS\] | report OUT DOC"
        exit 2
    }
    lassign $::argv action out extra
    if {$action eq "run" && $extra ne ""} {
        if {![string is integer -strict $extra] || $extra < 1 || $extra > 2} {
            puts stderr "$tag: JOBS must be 1 or 2"
            exit 2
        }
        set crossings::jobs $extra
    }
    return [list $action [file normalize $out] $extra]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign [crossings::command_line crossings.tcl crossings] action out extra
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[catch {
        if {$action eq "run"} {
            set source [crossings::commit $root]
            file mkdir $out
            set channel [open [file join $out source] w]
            puts $channel $source
            close $channel
            crossings::run $root $out
        } else {
            set source [string trim [crossings::slurp [file join $out source]]]
            set results [crossings::collect $root $out]
            crossings::write_doc $extra $results $source "make crossings CROSSINGS_OUT=$out"
            puts "crossings: wrote $extra"
        }
    } message]} {
        puts stderr "crossings: $message"
        exit 1
    }
}
