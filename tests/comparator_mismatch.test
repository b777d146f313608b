# Tests of the comparator mismatch report

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass}

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches comparator_mismatch.tcl]

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc sample {rdy margin {start_rdy 2.03} {start_margin 1.1} {last 0} {offset 4.6} {first 1.2}} {
    dict create \
        bench [list ok [dict create rdy_on_v $rdy dec_min_v 1.05 rdy_margin_v $margin offset_mv 4.6 vfb_err_mv 0.4] ""] \
        start [list ok [dict create start_rdy_on_v $start_rdy start_rdy_margin_v $start_margin start_dec_min_v 0.9 \
            start_wrong_last $last] ""] \
        sweep [list ok [dict create sweep_offset_mv $offset sweep_dec_first $first] ""]
}

test judge-holds {a sample under the ceiling with margin holds} -body {
    mismatch::judge [sample 2.04 0.99]
} -result {}

test judge-ceiling {rdy above 2.45 V is missed, in either deck} -body {
    list [mismatch::judge [sample 2.50 1.4]] [mismatch::judge [sample 2.04 0.99 2.46]]
} -result {{{rdy threshold 2.500 V above 2.45 V}} {{rdy threshold (start deck) 2.460 V above 2.45 V}}}

test judge-margin-sign {rdy below the lowest deciding Vout is missed} -body {
    mismatch::judge [sample 2.04 -0.2]
} -result {{rdy margin -0.200 V, rdy at or below the lowest deciding Vout}}

test judge-last-wrong {a start deck whose last decision is wrong is missed} -body {
    mismatch::judge [sample 2.04 0.99 2.03 1.1 1]
} -result {{the last decision of the start deck was wrong or not read}}

test judge-offset {an offset beyond 25 mV of either sign is missed, and one outside the sweep is named} -body {
    list [mismatch::judge [sample 2.04 0.99 2.03 1.1 0 -30]] [mismatch::judge [sample 2.04 0.99 2.03 1.1 0 30]] \
        [mismatch::judge [sample 2.04 0.99 2.03 1.1 0 -24]] [mismatch::judge [sample 2.04 0.99 2.03 1.1 0 4.6 0.0]]
} -result {{{offset -30.0 mV beyond 25 mV}} {{offset 30.0 mV beyond 25 mV}} {} {{dec was not high at the start of the offset sweep}}}

test judge-stopped {a stopped run and its missing figures are listed} -body {
    set result [sample 2.04 0.99]
    dict set result start {stopped {} {timestep too small at 40.0000 us, node xdut.out_fb}}
    dict set result sweep {stopped {sweep_dec_first 1.2} {timestep too small at 50.0070 us, node vout}}
    mismatch::judge $result
} -result {{start deck stopped: timestep too small at 40.0000 us, node xdut.out_fb} {sweep deck stopped: timestep too small at 50.0070 us, node vout} {rdy threshold (start deck) has no value} {rdy margin (start deck) has no value} {the last decision of the start deck was wrong or not read} {the offset has no value}}

test collect-missing {a sample without a log is read as a failed run} -body {
    set out [file join [tcltest::temporaryDirectory] mismatch_[pid]]
    file delete -force $out
    write $out/signoff_nominal/spec/comparator/typ/run.log "rdy_on_v = 2.04\nrdy_margin_v = 0.99\n"
    write $out/start/sample_0/run.log "start_rdy_on_v = 2.03\n"
    set results [mismatch::collect $out]
    file delete -force $out
    list [dict size $results] [lindex [dict get $results 0 bench] 0] [dict get [lindex [dict get $results 0 bench] 1] rdy_on_v] \
        [lindex [dict get $results 3 bench] 0] [lindex [dict get $results 3 bench] 2]
} -result {9 ok 2.04 failed {the run left no log}}

test doc-worst {the summary takes the highest threshold and the smallest margin over both decks, in either order} -body {
    set path [file join [tcltest::temporaryDirectory] mismatch_[pid].rst]
    set results [dict create 0 [sample 2.04 0.99] 1 [sample 2.10 0.80 2.20 0.95] 2 [sample 2.30 1.20 2.05 0.50]]
    mismatch::write_doc $path $results "commit test"
    set channel [open $path r]
    set text [read $channel]
    close $channel
    file delete $path
    list [string match "*rdy rose at 2.300 V at most*" $text] [string match "*at least 0.500 V above*" $text] \
        [string match "*Every run finished*" $text] [string match "*on commit test*" $text]
} -result {1 1 1 1}

test doc-failed {a failed sample is counted in the summary} -body {
    set path [file join [tcltest::temporaryDirectory] mismatch_[pid].rst]
    set results [dict create 0 [sample 2.04 0.99] 1 [sample 2.50 0.80]]
    mismatch::write_doc $path $results "commit test"
    set channel [open $path r]
    set text [read $channel]
    close $channel
    file delete $path
    list [string match "*1 of 2 runs missed a check*" $text] [string match "*2.500 V above 2.45 V*" $text]
} -result {1 1}

cleanupTests
