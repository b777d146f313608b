# Tests of the model bench's fits

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass}

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases model]
source [file join $here .. model model_bench.tcl]

proc close_to {expected actual tolerance} {
    expr {abs($expected - $actual) <= $tolerance}
}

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

test line-known {three points on y = 2x + 1 give slope 2 and intercept 1} -body {
    lassign [model::line_fit {1 2 3} {3 5 7}] slope intercept
    list [close_to 2.0 $slope 1e-12] [close_to 1.0 $intercept 1e-12]
} -result {1 1}

test line-singular {points at one abscissa make a singular fit} -body {
    model::line_fit {2.7 2.7 2.7} {1e-12 0.9e-12 0.8e-12}
} -returnCodes error -match glob -result {singular fit*}

test line-one-point {one point makes a singular fit} -body {
    model::line_fit {2.7} {1e-12}
} -returnCodes error -match glob -result {singular fit*}

test line-garbled {a value that is no number fails} -body {
    model::line_fit {2.6 2.7x 2.8} {1e-12 0.9e-12 0.8e-12}
} -returnCodes error -match glob -result {*no pair of numbers*}

test slice-known {charges of 1 pF times 3.5 V minus vout give 1 pF and 3.5 V} -body {
    set volts {2.64 2.70 2.76}
    set charges [lmap v $volts {expr {1e-12 * (3.5 - $v)}}]
    lassign [model::slice_fit $volts $charges] g v_open
    list [close_to 1e-12 $g 1e-16] [close_to 3.5 $v_open 1e-6]
} -result {1 1}

test slice-order {the same points in the other order give the same slice} -body {
    set volts {2.76 2.64 2.70}
    set charges [lmap v $volts {expr {1e-12 * (3.5 - $v)}}]
    lassign [model::slice_fit $volts $charges] g v_open
    list [close_to 1e-12 $g 1e-16] [close_to 3.5 $v_open 1e-6]
} -result {1 1}

test slice-sign {a charge that rises with vout fails} -body {
    model::slice_fit {2.64 2.70 2.76} {0.8e-12 0.9e-12 1.0e-12}
} -returnCodes error -match glob -result {*does not fall*}

test supply-known {supply charge of 3 times the output plus 0.1 pC} -body {
    set charges {0.7e-12 0.8e-12 0.9e-12}
    lassign [model::supply_fit $charges [lmap q $charges {expr {3.0 * $q + 0.1e-12}}]] ratio loss
    list [close_to 3.0 $ratio 1e-9] [close_to 0.1e-12 $loss 1e-18]
} -result {1 1}

test supply-singular {equal output charges make a singular fit} -body {
    model::supply_fit {0.8e-12 0.8e-12} {2.5e-12 2.6e-12}
} -returnCodes error -match glob -result {singular fit*}

test replica-known {a target of 2.7 V with 55 mV for 50 mV of vfb} -body {
    lassign [model::replica_fit 2.7 2.755 1.8] vgs gain
    list [close_to 0.9 $vgs 1e-12] [close_to [expr {0.05 / 0.055}] $gain 1e-12]
} -result {1 1}

test replica-sign {a vfb that falls as vout rises fails} -body {
    model::replica_fit 2.7 2.65 1.8
} -returnCodes error -match glob -result {*does not rise*}

# Comparator deck waves: vout rises to 2.715 V, holds, and falls at 2 mV/us from 22 us. dec is
# high 20 ns after each falling clock edge at which vrst - vfb exceeded 5 mV, so it trips at
# 33 us, between offsets of 5 and 7 mV. pgood rises at 15 us, and the controller draws 20 nA
# with its gate closed and 300 nA more with it open, and 120 fC more in the 100 ns after the
# decision at which dec first rises.
proc comparator_data {} {
    set vout {expr {$t < 2e-6 ? 0.0 : $t < 8e-6 ? 2.715 * ($t - 2e-6) / 6e-6 : $t < 22e-6 ? 2.715 : 2.715 - 0.002 * ($t - 22e-6) / 1e-6}}
    synth 38e-6 10e-9 [list \
        v(clk) {expr {fmod($t, 1e-6) >= 0.5e-6 ? 1.2 : 0.0}} \
        v(vout) $vout \
        v(vfb) "expr {\[apply {t {$vout}} \$t\] - 0.9}" \
        v(vrst_src) {expr {1.8}} \
        v(vdd) {expr {1.2}} \
        v(dec) [format {
            set decision [expr {floor(($t - 20e-9) / 1e-6) * 1e-6}]
            set level [apply {t {%s}} $decision]
            expr {$decision >= 1e-6 && 1.8 - ($level - 0.9) > 0.005 + 1e-9 ? 1.2 : 0.0}
        } $vout] \
        v(rdy) "expr {\[apply {t {$vout}} \$t\] > 2.2 ? 1.2 : 0.0}" \
        v(pgood) {expr {$t > 15e-6 ? 1.2 : 0.0}} \
        i(vmeter) {expr {40e-9}} \
        i(vmeter_replica) {expr {30e-9}} \
        i(vsupply) {expr {-14e-9}} \
        i(vlogic) {expr {$t > 33.005e-6 && $t < 33.105e-6 ? -1.22e-6 : $t > 15e-6 ? -20e-9 : -320e-9}}]
}

set comparator [comparator_data]

test comparator-offset {the offset is taken midway between 5 and 7 mV} -body {
    set fit [model::comparator_fit $comparator 22e-6]
    list [close_to 0.006 [dict get $fit offset_v] 1e-4] [close_to 2.694 [dict get $fit trip_v] 1e-4]
} -result {1 1}

test comparator-delay {dec rises 20 ns after the decision} -body {
    close_to 20e-9 [dict get [model::comparator_fit $comparator 22e-6] delay_s] 2e-9
} -result 1

test comparator-ready {rdy rises at vout 2.2 V} -body {
    close_to 2.2 [dict get [model::comparator_fit $comparator 22e-6] rdy_on_v] 0.002
} -result 1

test comparator-controller {20 nA with the gate closed and 300 fC an open period} -body {
    set fit [model::comparator_fit $comparator 22e-6]
    list [close_to 20e-9 [dict get $fit i_ctrl_closed_a] 1e-11] [close_to 300e-15 [dict get $fit q_ctrl_open_c] 1e-17] \
        [close_to 40e-9 [dict get $fit i_comparator_vout_a] 1e-12] [close_to 14e-9 [dict get $fit i_comparator_vdd_a] 1e-12]
} -result {1 1 1 1}

test comparator-dec-charge {a rising dec draws 120 fC} -body {
    close_to 120e-15 [dict get [model::comparator_fit $comparator 22e-6] q_dec_c] 2e-15
} -result 1

test comparator-never-trips {dec that stays low on the ramp fails} -body {
    set data $comparator
    dict set data v(dec) [lmap v [dict get $data v(dec)] {expr {0.0}}]
    model::comparator_fit $data 22e-6
} -returnCodes error -match glob -result {*dec never rose*}

test comparator-no-pgood {pgood that never rises fails} -body {
    set data $comparator
    dict set data v(pgood) [lmap v [dict get $data v(pgood)] {expr {0.0}}]
    model::comparator_fit $data 22e-6
} -returnCodes error -match glob -result {*pgood never rose*}

# Pump deck's last window: vout falls at 10 mV/us, 35 pF of it drawing 350 nA beside 1 nA idle,
# and vdd gives 30 nA more than idle
proc fall_figures {from to} {
    dict create v_fall_from $from v_fall_to $to i_vout_idle 1e-9 i_vout_fall 351e-9 \
        i_pump_idle -1e-9 i_phases_idle -2e-9 i_pump_fall -31e-9 i_phases_fall -2e-9
}

test fall-known {35 pF with 33 pF of reservoir leaves 2 pF to the pump, and 3 pF from vdd} -body {
    lassign [model::fall_fit [fall_figures 2.64 2.62] 33e-12] c_pump c_vdd
    list [close_to 2e-12 $c_pump 1e-16] [close_to 3e-12 $c_vdd 1e-16]
} -result {1 1}

test fall-rising {vout that rises in the last window fails} -body {
    model::fall_fit [fall_figures 2.62 2.64] 33e-12
} -returnCodes error -match glob -result {vout does not fall*}

test measures-good {a measure is read from the ngspice log} -body {
    dict get [model::measures [file join $cases good_run.txt] c_out_pf] c_out_pf
} -result 3.295000e+01

test measures-missing {a measure absent from the log fails} -body {
    model::measures [file join $cases good_run.txt] {c_out_pf target_v}
} -returnCodes error -match glob -result {*no figure target_v}

test measures-garbled {a garbled measure fails} -body {
    model::measures [file join $cases garbled_run.txt] c_out_pf
} -returnCodes error -match glob -result {*no figure c_out_pf}

test log-missing {a log that is missing fails} -body {
    model::measures [file join $cases absent_run.txt] c_out_pf
} -returnCodes error -match glob -result {*missing}

test log-stopped {a run that stopped in ngspice fails} -body {
    model::check_log [file join $cases stopped_run.txt] fit_pump.sp
} -returnCodes error -match glob -result {fit_pump.sp stopped in ngspice*}

test params-garbled {a parameter line with three fields fails} -body {
    model::read_params [file join $cases garbled.params]
} -returnCodes error -match glob -result {*line 2 is not a name and a number}

test flatten-leaves {includes are expanded and the leaf cells dropped} -body {
    set lines [model::flatten [file join $cases top.sp]]
    list [lindex $lines 0] [llength [lsearch -all -regexp $lines {^\.include}]] \
        [llength [lsearch -all $lines {vinner *}]] [llength [lsearch -all $lines {vtop *}]]
} -result {{model flatten case} 0 1 1}

test deck-setting {the regulation deck's precharge target at slow} -body {
    model::deck_setting [file join $here .. benches regulation.sp] target 1.08
} -result 2.826

test deck-setting-length {the regulation deck's length at fast} -body {
    close_to 44e-6 [model::deck_setting [file join $here .. benches regulation.sp] tstop 1.32] 1e-12
} -result 1

test agreement-stop {the agreement's transistor run is shorter than the regulation deck at each supply} -body {
    list [close_to 25.5e-6 [model::agreement_stop 1.08] 1e-12] [close_to 31e-6 [model::agreement_stop 1.2] 1e-12] \
        [close_to 35e-6 [model::agreement_stop 1.32] 1e-12]
} -result {1 1 1}

test agreement-stop-garbled {a supply that is no number fails} -body {
    model::agreement_stop 1.2V
} -returnCodes error -match glob -result {the supply is no positive number*}

test write-deck-stop {the written deck runs to the given stop, once, with the header first} -setup {
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) netlist.spice
} -body {
    set deck [model::write_deck [file join $here .. benches regulation.sp] [makeDirectory deck_stop] {} 31e-6]
    set lines [split [model::slurp $deck] "\n"]
    list [lsearch -all -inline -regexp $lines {^\.param tstop=}] [lindex $lines 1]
} -result {{{.param tstop=31u}} {.include header.spice}}

test write-deck-no-tstop {a deck with no tstop cannot take a stop} -setup {
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) netlist.spice
} -body {
    model::write_deck [file join $cases top.sp] [makeDirectory deck_no_stop] {} 31e-6
} -returnCodes error -result {top.sp sets no tstop}

# Compile the model once for the runs below
set image [model::compile [makeDirectory model_build]]

test model-typical {with no parameter file the model regulates near the typical target} -body {
    set output [model::simulate $image +precharge_v=2.612 +stop_us=60 +from_us=30 +to_us=59]
    close_to 2.699 [dict get [model::totals $output] vout_mean_v] 0.01
} -result 1

test model-garbled-params {a garbled parameter file stops the model} -body {
    model::simulate $image +params=[file join $cases garbled.params] +stop_us=5
} -returnCodes error -match glob -result {*not a name and a number*}

cleanupTests
