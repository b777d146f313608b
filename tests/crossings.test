# Tests of the crossing decks and their checks

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass}

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches crossings.tcl]

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc scratch {} {
    set folder [file join [tcltest::temporaryDirectory] crossings_[pid]_[incr ::scratch_count]]
    file delete -force $folder
    file mkdir $folder
    lappend ::scratch_folders $folder
    return $folder
}

set slow_cold [dict get $crossings::cases slow_cold_bcs]

test header-slow-cold {the slow process is loaded with bcs passives, 0 C and 1.08 V} -body {
    set text [crossings::header /models $slow_cold "reltol=1e-3" {vrst 1.8}]
    list [string match "*cornerMOSlv.lib mos_ss\n*" $text] [string match "*cornerMOShv.lib mos_ss\n*" $text] \
        [string match "*cornerRES.lib res_bcs\n*" $text] [string match "*cornerCAP.lib cap_bcs\n*" $text] \
        [string match "*cornerDIO.lib dio_ss\n*" $text] [string match "*\n.temp 0\n*" $text] \
        [string match "*\n.param vdd=1.08\n*" $text] [string match "*\n.param vrst=1.8*" $text] \
        [string match "*seed=1 reltol=1e-3*" $text]
} -result {1 1 1 1 1 1 1 1 1}

test header-mismatch {a seed loads the mismatch sections and is passed on} -body {
    set case [dict get $crossings::cases typ]
    set text [crossings::header /models $case "" {} 3]
    list [string match "*mos_tt_mismatch*" $text] [string match "*res_typ_mismatch*" $text] \
        [string match "*dio_tt\n*" $text] [string match "*.option seed=3 *" $text]
} -result {1 1 1 1}

test header-bad-passives {an unknown passive corner fails} -body {
    crossings::header /models {process ss vdd 1.08 temp 0 passives best} "" {}
} -returnCodes error -result {unknown passive corner best}

test header-missing-key {a case without a temperature fails} -body {
    crossings::header /models {process ss vdd 1.08 passives bcs} "" {}
} -returnCodes error -result {the case lacks temp}

test element-mos {a kit MOS written as M becomes a subcircuit instance, without its comment} -body {
    crossings::element "Mfollow vout vout vfb vss sg13_hv_nmos w=0.15u l=0.45u \$ minimum" {sg13_hv_nmos cap_cmim}
} -result {XMfollow vout vout vfb vss sg13_hv_nmos w=0.15u l=0.45u}

test element-others {instances, plain devices and a capacitor model are told apart} -body {
    set devices {sg13_hv_nmos cap_cmim}
    list [crossings::element "Xcin vfb 0 cap_cmim w=7u l=7u" $devices] \
        [crossings::element "rbias ibias 0 1g" $devices] \
        [crossings::element "Cin vfb 0 cap_cmim w=7u l=7u" $devices] \
        [crossings::element ".meas tran x find v(a) at=1u" $devices]
} -result {{Xcin vfb 0 cap_cmim w=7u l=7u} {rbias ibias 0 1g} {XCin vfb 0 cap_cmim w=7u l=7u} {.meas tran x find v(a) at=1u}}

test deck-expands {a bench's project includes are written out, the kit's stay included} -body {
    set root [scratch]
    set kit [scratch]
    write $kit/cells.spice "* kit cells\n"
    write $root/benches/probe.sp "probe bench\n.include ../circuits/cell.spice\n.include \$ROOT/build/count.spice\n.include $kit/cells.spice\nx1 a b cell\n.tran 1n 1u\n.end\n"
    write $root/circuits/cell.spice ".subckt cell a b\nM1 a b 0 0 sg13_lv_nmos w=1u\n+ l=0.13u\n.ends cell\n"
    write $root/build/count.spice ".param transistors = 1\n"
    set text [crossings::deck $root probe "HEADER" /kit/stdcells.spice {sg13_lv_nmos}]
    list [lindex [split $text "\n"] 0] [string match "*\nHEADER\n.include /kit/stdcells.spice\n*" $text] \
        [string match "*\nXM1 a b 0 0 sg13_lv_nmos w=1u  l=0.13u\n*" $text] \
        [string match "*\n.param transistors = 1\n*" $text] [string match "*\n.include $kit/cells.spice\n*" $text] \
        [string match "*../circuits*" $text]
} -result {{probe bench, generated for a crossing} 1 1 1 1 0}

test deck-missing-include {a bench that includes a missing file fails} -body {
    set root [scratch]
    write $root/benches/probe.sp "probe bench\n.include ../circuits/none.spice\n.end\n"
    crossings::deck $root probe "" /kit/stdcells.spice {}
} -returnCodes error -match glob -result {*none.spice, which is missing}

test deck-own-library {a bench with a model library of its own fails} -body {
    set root [scratch]
    write $root/benches/probe.sp "probe bench\n.lib /kit/cornerMOSlv.lib mos_tt\n.end\n"
    crossings::deck $root probe "" /kit/stdcells.spice {}
} -returnCodes error -match glob -result {*loads a model library of its own*}

test deck-figures {the figures of a deck come from its measures and echoes} -body {
    crossings::deck_figures ".meas tran Offset_MV param='1'\n.measure dc target_v find v(a) at=1\necho \"reset_edges = \$&x\"\n* .meas tran old\n"
} -result {offset_mv reset_edges target_v}

set good_log {
Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
target_v            =  2.826000e+00
vgs_mv              =  1.026e+03
other_v             =  1.0
dec_min_v           =  1.048600e+00 at=  5.485e-06
reset_edges = 0
Total analysis time (seconds) = 12.5
}

test read-good {the deck's figures are read, others are left out} -body {
    set folder [scratch]
    write $folder/run.log $good_log
    lassign [crossings::read_log $folder/run.log {target_v vgs_mv dec_min_v reset_edges}] status figures message
    list $status [dict get $figures target_v] [dict get $figures vgs_mv] [dict get $figures dec_min_v] \
        [dict get $figures reset_edges] [dict exists $figures other_v] $message
} -result {ok 2.826000e+00 1.026e+03 1.048600e+00 0 0 {}}

test read-stopped {a stop is named with its time and node} -body {
    set folder [scratch]
    write $folder/run.log "offset_mv = 4.6\ndoAnalyses: TRAN:  Timestep too small; time = 1.90087e-05, timestep = 1.25e-22: trouble with node \"xdut.out_ref\"\n\ntran simulation(s) aborted\n"
    crossings::read_log $folder/run.log {offset_mv}
} -result {stopped {offset_mv 4.6} {timestep too small at 19.0087 us, node xdut.out_ref}}

test read-error {an ngspice error fails the run} -body {
    set folder [scratch]
    write $folder/run.log "Error: unknown subckt: xdut a b rb_missing\n"
    lindex [crossings::read_log $folder/run.log {offset_mv}] 0
} -result failed

test read-nothing {a log with no figure fails the run} -body {
    set folder [scratch]
    write $folder/run.log "Circuit: probe\n"
    lrange [crossings::read_log $folder/run.log {offset_mv}] 0 0
} -result failed

test read-empty {an empty log cannot be read} -body {
    set folder [scratch]
    write $folder/run.log "\n"
    crossings::read_log $folder/run.log {offset_mv}
} -returnCodes error -match glob -result {*is empty}

test read-missing {a missing log cannot be read} -body {
    crossings::read_log [file join [scratch] run.log] {offset_mv}
} -returnCodes error -match glob -result {*is missing}

proc verdicts {bench case figures} {
    lmap verdict [crossings::judge $bench $case $figures] {
        list [lindex $verdict 0] [lindex $verdict 2]
    }
}

test judge-max {a bound at most is met below and missed above} -body {
    list [verdicts replica slow_cold_bcs {target_v 2.9}] [verdicts replica slow_cold_bcs {target_v 3.1}]
} -result {{{target_v met} {target_v met}} {{target_v missed} {target_v met}}}

test judge-min {a bound at least is met above and missed below} -body {
    verdicts replica fast_hot_1v08 {target_v 2.50}
} -result {{target_v met} {target_v missed}}

test judge-factor-two {twice the charge per edge is missed} -body {
    list [verdicts pump fast_cold_1v32 {q_reg_pc 0.8 stress_v 2.0}] [verdicts pump fast_cold_1v32 {q_reg_pc 1.6 stress_v 2.0}]
} -result {{{q_reg_pc met} {stress_v met}} {{q_reg_pc missed} {stress_v met}}}

test judge-cases {the headroom checks apply at 1.08 V alone} -body {
    list [llength [crossings::judge pump fast_cold_1v32 {}]] [llength [crossings::judge pump slow_cold_bcs {}]]
} -result {2 4}

test judge-sign {an offset of either sign beyond the budget is missed} -body {
    set figures {vfb_err_mv 0.4 rdy_on_v 2.0 rdy_margin_v 1.0 rdy_early_v 0 delay_ns 9 stress_v 2.8}
    list [lsearch -all -inline [verdicts comparator typ [dict merge $figures {offset_mv 4.6}]] {offset_mv *}] \
        [lsearch -all -inline [verdicts comparator typ [dict merge $figures {offset_mv -30}]] {offset_mv *}] \
        [lsearch -all -inline [verdicts comparator typ [dict merge $figures {offset_mv 30}]] {offset_mv *}]
} -result {{{offset_mv met} {offset_mv met}} {{offset_mv met} {offset_mv missed}} {{offset_mv missed} {offset_mv met}}}

test judge-margin-order {rdy below the lowest deciding Vout is missed} -body {
    list [lsearch -inline [verdicts comparator typ {rdy_margin_v 0.9}] {rdy_margin_v *}] \
        [lsearch -inline [verdicts comparator typ {rdy_margin_v -0.1}] {rdy_margin_v *}]
} -result {{rdy_margin_v met} {rdy_margin_v missed}}

test judge-missing {a figure that was not printed has no value} -body {
    lsearch -inline [verdicts ctrl typ {ctrl_vdd_na 90}] {reset_edges *}
} -result {reset_edges {no value}}

test judge-equal {a sequence count that differs is missed} -body {
    list [lsearch -inline [verdicts ctrl typ {startup_sr_edges 6}] {startup_sr_edges *}] \
        [lsearch -inline [verdicts ctrl typ {startup_sr_edges 5}] {startup_sr_edges *}]
} -result {{startup_sr_edges met} {startup_sr_edges missed}}

test table-stop {a stopped run is listed with its message, and its figures as missing} -body {
    set results [dict create slow_cold_bcs [dict create phases {stopped {} {timestep too small at 3.1 us, node p1r} 12}]]
    lassign [crossings::block_table phases $results] lines misses
    list [expr {"     - no value" in $lines}] [lsearch -inline $misses {slow_cold_bcs run *}] \
        [llength [lsearch -all $misses {slow_cold_bcs runt_ns *}]]
} -result {1 {slow_cold_bcs run {} {} {timestep too small at 3.1 us, node p1r} stopped} 1}

test hold {the pump's held vout is replaced, and a deck without one fails} -body {
    list [crossings::hold "x\n.param vtarget = '(vdd < 1.14) ? 2.83 : 2.70'\n.param vlow = 'vtarget - 0.075'\n" 2.563] \
        [catch {crossings::hold "x\n.param vlow = 1\n" 2.563}]
} -result [list "x\n.param vtarget = 2.563\n.param vlow = 'vtarget - 0.075'\n" 1]

test table-sequence {sequence counts share one column that names a count that differs} -body {
    set figures {ctrl_vdd_na 340 reset_edges 0 startup_sr_edges 6 startup_sb_edges 6 handover_sr_edges 5
        handover_sb_edges 2 arming_sr_edges 6 arming_sb_edges 0 pgood_rise_edge 24 full_sb_edges 2
        regulation_sr_per_dec_high 1 regulation_sb_edges 0 regulation_gate_open 8 pgood_fall_edge 50
        rdy_low_sr_edges 4 rdy_low_sb_edges 4}
    set results [dict create fast_hot_1v08 [dict create ctrl [list ok $figures "" 180]]]
    lassign [crossings::block_table ctrl $results] lines misses
    list [expr {"     - pgood_rise_edge 24 (missed)" in $lines}] [expr {"     - 340 (missed)" in $lines}] \
        [llength $misses]
} -result {1 1 2}

test table-own-target {a pump rerun at its own target gets a row of its own, judged at its case} -body {
    set results [dict create fast_hot_1v08 [dict create \
        pump [list ok {q_reg_pc -0.04 i_reg_ua -0.04 i_both_ua 0.58 stress_v 1.4} "" 39] \
        pump_own_target [list ok {q_reg_pc 0.9 i_reg_ua 0.9 i_both_ua 2.1 stress_v 1.4} "" 40 2.563]]]
    lassign [crossings::block_table pump $results] lines misses
    list [expr {"   * - fast_hot_1v08, vout held at 2.563 V" in $lines}] [expr {"     - 0.9 (met)" in $lines}] \
        [lsort -unique [lmap miss $misses {lindex $miss 0}]]
} -result {1 1 fast_hot_1v08}

test options {the simulator options are read from the [spice] table} -body {
    set folder [scratch]
    write $folder/config.toml "\[library\]\noptions = \"no\"\n\n\[spice\]\noptions = \"method=gear reltol=1e-3\"\n"
    crossings::spice_options $folder/config.toml
} -result {method=gear reltol=1e-3}

test options-missing {a configuration without simulator options fails} -body {
    set folder [scratch]
    write $folder/config.toml "\[library\]\ncells = \[\]\n"
    crossings::spice_options $folder/config.toml
} -returnCodes error -match glob -result {*has no options*}

test params {the corner parameters are read from the limits} -body {
    set folder [scratch]
    write $folder/limits.toml "\[\[corner\]\]\nname = \"typ\"\nparams = {vrst = 1.8, vbias = 0.5}\n"
    crossings::corner_params $folder/limits.toml
} -result {vrst 1.8 vbias 0.5}

foreach folder $scratch_folders {
    file delete -force $folder
}
cleanupTests
