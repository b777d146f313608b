# ronboost comparator over the mismatch samples

source [file join [file dirname [file normalize [info script]]] crossings.tcl]

namespace eval mismatch {
    variable samples 8
    variable rdy_ceiling_v 2.45
    variable offset_budget_mv 25
    variable bench_figures {vfb_settled rdy_on_v dec_min_v rdy_margin_v rdy_early_v offset_mv vfb_err_mv delay_ns}
    variable start_figures {start_rdy_on_v start_dec_min_v start_rdy_margin_v start_rdy_early_v start_wrong_last}
    variable sweep_figures {sweep_dec_first sweep_offset_mv}
}

# Run the comparator bench through signoff, and the start deck as plain ngspice with the same seeds
proc mismatch::run {root out} {
    variable samples
    file mkdir $out
    cd $root

    # run the comparator bench, nominal and sampled
    # signoff sim exits non-zero when a run fails, which the report lists, so the status is kept.
    foreach {folder count} [list signoff_nominal 0 signoff_samples $samples] {
        puts "mismatch: signoff sim comparator, samples $count"
        set status [catch {exec signoff sim signoff/ronboost.toml comparator --corner typ --samples $count -j $crossings::jobs \
            --out [file join $out $folder] >@ stdout 2>@ stderr}]
        puts "mismatch: signoff sim finished with status $status"
    }

    # run the start and offset decks at each seed, seed 0 being the nominal models
    set kit [crossings::setup $root]
    set case [dict get $crossings::cases typ]
    set queue {}
    for {set seed 0} {$seed <= $samples} {incr seed} {
        set header [crossings::header [dict get $kit models] $case [dict get $kit options] [dict get $kit params] $seed]
        foreach {part deck} {start comparator_start sweep comparator_offset} {
            set folder [file join $out $part sample_$seed]
            crossings::prepare $folder [crossings::deck $root $deck $header [dict get $kit cells] [dict get $kit devices]] \
                [dict get $kit init]
            lappend queue $folder
        }
    }
    crossings::run_queue $queue
}

# Read one log of a sample, or say why it has no figures
proc mismatch::read_run {log names} {
    if {![file exists $log]} {
        return [list failed {} "the run left no log"]
    }
    return [crossings::read_log $log $names]
}

# Read every sample of a run folder into {seed {bench start}}, seed 0 being nominal
proc mismatch::collect {out} {
    variable samples
    variable bench_figures
    variable start_figures
    variable sweep_figures
    set results [dict create]
    for {set seed 0} {$seed <= $samples} {incr seed} {
        if {$seed == 0} {
            set log [file join $out signoff_nominal spec comparator typ run.log]
        } else {
            set log [file join $out signoff_samples spec comparator typ_sample_$seed run.log]
        }
        dict set results $seed bench [read_run $log $bench_figures]
        dict set results $seed start [read_run [file join $out start sample_$seed run.log] $start_figures]
        dict set results $seed sweep [read_run [file join $out sweep sample_$seed run.log] $sweep_figures]
    }
    return $results
}

# Give a figure of a read log, or "" when it is absent
proc mismatch::figure {result name} {
    set figures [lindex $result 1]
    expr {[dict exists $figures $name] ? [dict get $figures $name] : ""}
}

# Judge one sample: a list of misses, empty when it holds
proc mismatch::judge {result} {
    variable rdy_ceiling_v
    variable offset_budget_mv
    set misses {}
    foreach part {bench start sweep} {
        lassign [dict get $result $part] status figures message
        if {$status ne "ok"} {
            lappend misses "$part deck $status: $message"
        }
    }
    set start [dict get $result start]
    set bench [dict get $result bench]
    foreach {label value} [list "rdy threshold" [figure $bench rdy_on_v] "rdy threshold (start deck)" [figure $start start_rdy_on_v]] {
        if {$value eq ""} {
            lappend misses "$label has no value"
        } elseif {$value > $rdy_ceiling_v} {
            lappend misses "$label [format %.3f $value] V above $rdy_ceiling_v V"
        }
    }
    foreach {label value} [list "rdy margin" [figure $bench rdy_margin_v] "rdy margin (start deck)" [figure $start start_rdy_margin_v]] {
        if {$value eq ""} {
            lappend misses "$label has no value"
        } elseif {$value <= 0} {
            lappend misses "$label [format %.3f $value] V, rdy at or below the lowest deciding Vout"
        }
    }
    set last [figure $start start_wrong_last]
    if {$last eq "" || $last > 0.5} {
        lappend misses "the last decision of the start deck was wrong or not read"
    }
    set sweep [dict get $result sweep]
    set first [figure $sweep sweep_dec_first]
    set offset [figure $sweep sweep_offset_mv]
    if {$first ne "" && $first < 0.6} {
        lappend misses "dec was not high at the start of the offset sweep"
    } elseif {$offset eq ""} {
        lappend misses "the offset has no value"
    } elseif {abs($offset) > $offset_budget_mv} {
        lappend misses "offset [format %.1f $offset] mV beyond $offset_budget_mv mV"
    }
    return $misses
}

# Format a figure with a fixed number of decimals
proc mismatch::show {value digits} {
    if {$value eq ""} {
        return "no value"
    }
    format "%.${digits}f" $value
}

# Write the document
proc mismatch::write_doc {path results source} {
    variable samples
    variable rdy_ceiling_v
    set settled {}
    dict for {seed result} $results {
        if {$seed > 0 && [set value [figure [dict get $result bench] vfb_settled]] ne ""} {
            lappend settled $value
        }
    }
    set spread "no sample printed it"
    if {[llength $settled]} {
        set spread "its \`\`vfb_settled\`\` was [show [tcl::mathfunc::min {*}$settled] 3] to [show [tcl::mathfunc::max {*}$settled] 3] V against vrst at 1.8 V"
    }
    set lines {}
    lappend lines "Comparator over the mismatch samples" "====================================" ""
    lappend lines {*}[split [string trim {
The loop hands over from start-up to regulation when rb_comparator raises rdy. rdy must rise at
no more than 2.45 V, below the fast corner's band, and only once Vout supports a correct decision
with one start-up edge to spare. The precharged benches of the sign-off run skip start-up, so
the hand-over is checked here over the mismatch samples of the sign-off run, outside CI.
    }] "\n"] ""
    lappend lines "Runs" "----" ""
    lappend lines {*}[split [string trim "
Two decks drive vfb through rb_replica at the typical corner. The comparator bench
(\`\`benches/comparator.sp\`\`) runs through \`\`signoff sim signoff/ronboost.toml comparator --corner typ
--samples 8\`\`, which draws the kit's mismatch models with seeds 1 to 8, the seeds of the
regulation_mismatch row. Its rdy threshold has 20 mV steps, but its lowest deciding Vout comes
from decisions 0.1 to 0.5 V apart, so it is only an upper bound.

The start deck (\`\`benches/comparator_start.sp\`\`) finds both figures more finely. Vout climbs
20 mV a period from 0.4 V to 1.6 V while vrst alternates between 1.8 V and 0.2 V, so that both
answers are checked at each level, then 5 mV a period from 1.95 V to 2.3 V with vrst at 1.8 V.
Every decision is checked, and each figure is Vout 10 ns before the decision in question. The
offset deck (\`\`benches/comparator_offset.sp\`\`) repeats that climb and then sweeps Vout 2 mV a
period from 80 mV below the typical target to 80 mV above, with vrst at 1.8 V. Its offset is
vrst - vfb halfway between the last decision with dec high and the first with dec low, as in the
comparator bench. The sweep is a deck of its own because it can stop ngspice, and a stop voids
every figure of its run. The offset is judged against the 25 mV of the regulation budget (offset 20 mV,
kickback 5 mV).

The comparator bench centres its offset ramp (15 mV either side) and its 20 mV steps with a
second replica held at vfb = vrst, which draws its own mismatch. In a sample the two replicas'
Vgs differ by up to tens of mV ($spread in the run below), so its ramp can miss the threshold. Its offset then has no value,
and where the steps miss too, neither has \`\`delay_ns\`\`. The offset deck uses one replica and a
wider sweep, so it gives the offset of every sample that runs to its end.

No signoff configuration names these two decks, so \`\`benches/crossings.tcl\`\` writes them out with the
kit's mismatch sections and the same seeds (\`\`.option seed=N\`\`), and runs them in plain ngspice.
A seed draws each device in the order of the netlist, so a sample of either deck is not the
same draw of the comparator's devices as the whole-circuit sample of that seed.

The figures come from \`\`make comparator-mismatch\`\` on $source. Seed 0 is the nominal run.
To run it again, use \`\`make comparator-mismatch MISMATCH_OUT=FOLDER\`\`, which writes this file.
    "] "\n"] ""
    lappend lines "Results" "-------" ""
    lappend lines ".. list-table::" "   :header-rows: 1" "" \
        "   * - Seed" "     - rdy threshold, V" "     - Lowest deciding Vout, V" "     - Margin, V" \
        "     - Start deck: rdy threshold, V" "     - Start deck: lowest deciding Vout, V" "     - Start deck: margin, V" \
        "     - Offset deck: offset, mV" "     - Offset, mV" "     - vfb error, mV" "     - Outcome"
    set worst_rdy ""
    set worst_margin ""
    set offsets {}
    set failed 0
    dict for {seed result} $results {
        set bench [dict get $result bench]
        set start [dict get $result start]
        set sweep [dict get $result sweep]
        set misses [judge $result]
        if {[llength $misses]} {
            incr failed
        }
        lappend lines "   * - $seed" \
            "     - [show [figure $bench rdy_on_v] 3]" "     - [show [figure $bench dec_min_v] 3]" \
            "     - [show [figure $bench rdy_margin_v] 3]" \
            "     - [show [figure $start start_rdy_on_v] 3]" "     - [show [figure $start start_dec_min_v] 3]" \
            "     - [show [figure $start start_rdy_margin_v] 3]" \
            "     - [show [figure $sweep sweep_offset_mv] 1]" \
            "     - [show [figure $bench offset_mv] 1]" "     - [show [figure $bench vfb_err_mv] 2]" \
            "     - [expr {[llength $misses] ? [join $misses "; "] : "met"}]"
        if {$seed > 0} {
            foreach value [list [figure $bench rdy_on_v] [figure $start start_rdy_on_v]] {
                if {$value ne "" && ($worst_rdy eq "" || $value > $worst_rdy)} {
                    set worst_rdy $value
                }
            }
            foreach value [list [figure $bench rdy_margin_v] [figure $start start_rdy_margin_v]] {
                if {$value ne "" && ($worst_margin eq "" || $value < $worst_margin)} {
                    set worst_margin $value
                }
            }
            if {[figure $sweep sweep_offset_mv] ne ""} {
                lappend offsets [figure $sweep sweep_offset_mv]
            }
        }
    }
    lappend lines ""
    set summary {}
    if {$worst_rdy ne ""} {
        lappend summary "Over the $samples samples rdy rose at [show $worst_rdy 3] V at most, against $rdy_ceiling_v V,"
        lappend summary "and at least [show $worst_margin 3] V above the lowest Vout that decided correctly."
    }
    if {[llength $offsets] > 1} {
        set mean [expr {[tcl::mathop::+ {*}$offsets] / double([llength $offsets])}]
        set spread 0.0
        foreach value $offsets {
            set spread [expr {$spread + ($value - $mean) ** 2}]
        }
        set sigma [expr {sqrt($spread / ([llength $offsets] - 1))}]
        lappend summary "The offset deck gave a mean offset of [show $mean 1] mV over [llength $offsets] samples, with a standard deviation of [show $sigma 1] mV."
    }
    if {$failed} {
        lappend summary "$failed of [dict size $results] runs missed a check or did not finish, as the table says."
    } else {
        lappend summary "Every run finished, and every check held."
    }
    lappend lines {*}$summary ""
    set channel [open $path w]
    puts -nonewline $channel [join $lines "\n"]
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign [crossings::command_line comparator_mismatch.tcl mismatch] action out doc
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[catch {
        if {$action eq "run"} {
            file mkdir $out
            set channel [open [file join $out source] w]
            puts $channel [crossings::commit $root]
            close $channel
            mismatch::run $root $out
        } else {
            set source [string trim [crossings::slurp [file join $out source]]]
            mismatch::write_doc $doc [mismatch::collect $out] $source
            puts "mismatch: wrote $doc"
        }
    } message]} {
        puts stderr "mismatch: $message"
        exit 1
    }
}
