# rb_ctrl benches in Icarus

set root   [file normalize [file join [file dirname [info script]] .. ..]]
set here   [file join $root tests controller]
set phases {high low rise fall}
source [file join $here figures.tcl]

proc fail {message} {
    puts stderr "controller: $message"
    exit 1
}

# Run one tool into a log, failing on a non-zero exit
proc run_logged {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        puts stderr [exec tail -n 20 $log]
        fail "[lindex $args 0] failed (see $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

# Take the work folder from signoff or the command line
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work $::env(SIGNOFF_DIR)
} elseif {[llength $argv] == 1} {
    set work [lindex $argv 0]
} else {
    set work [file join $root build controller]
}
file mkdir $work

# Check the tools and the kit's cell models
foreach tool {iverilog vvp make} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set (it must hold ihp-sg13g2)"
}
set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set library {}
foreach name {sg13g2_stdcell.v sg13g2_udp.v} {
    set path [file join $cells $name]
    if {![file isfile $path]} {
        fail "kit cell model missing: $path"
    }
    lappend library -l $path
}

# Read the bench's source list
set sources {}
set channel [open [file join $here sources.f] r]
foreach line [split [read $channel] "\n"] {
    set line [string trim $line]
    if {$line eq "" || [string match #* $line]} continue
    set path [file join $root $line]
    if {![file isfile $path]} {
        fail "source missing: $line"
    }
    lappend sources $path
}
close $channel

# Build the gate-level netlist from the RTL
puts "controller: synthesising rb_ctrl"
run_logged [file join $work synth.log] make -s -C $root ctrl
set gates [file join $root build rb_ctrl.v]

# Run the self-checking bench around the model
puts "controller: compiling the bench around the model"
run_logged [file join $work bench_compile.log] iverilog -g2012 -o [file join $work bench.vvp] \
    {*}$sources [file join $here rb_ctrl_tb.sv] {*}$library
set output [run_logged [file join $work bench.log] vvp -n [file join $work bench.vvp]]
set failures [controller::figure $output failures]
foreach line [split [string trimright $output] "\n"] {
    if {[string match controller:* $line]} {
        puts $line
    }
}

# Release reset in each clock phase, on the RTL and on the gate-level netlist
set unknown 0
foreach {view design} [list rtl [file join $root rtl rb_ctrl.sv] gates $gates] {
    puts "controller: compiling the reset test on the $view view"
    set image [file join $work reset_$view.vvp]
    run_logged [file join $work reset_${view}_compile.log] iverilog -g2012 -o $image \
        $design [file join $here rb_ctrl_reset_tb.sv] {*}$library
    foreach phase $phases {
        set output [run_logged [file join $work reset_${view}_$phase.log] vvp -n $image +phase=$phase]
        set count [controller::figure $output unknown_outputs]
        puts "controller: reset released in the $phase phase on the $view view, $count unknown outputs"
        incr unknown $count
    }
}

# Print the figures
puts "failures = $failures"
puts "unknown_outputs = $unknown"
