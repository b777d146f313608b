#!/usr/bin/env tclsh
# Gate-level Verilog to SPICE

proc fail {message} {
    puts stderr "netlist_to_spice: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Turn a Verilog net name into a SPICE node name
proc node_name {net} {
    set net [string trim $net]
    if {[string index $net 0] eq "\\"} {
        set net [string range $net 1 end]
    }
    if {[regexp {^\d+'} $net]} {
        fail "constant $net reaches a pin (tie cells are missing)"
    }
    return [string map {\[ _ \] "" . _ / _} $net]
}

if {[llength $argv] != 2} {
    fail "usage: tclsh rtl/netlist_to_spice.tcl NETLIST.v OUTPUT.spice"
}
lassign $argv netlist_path output_path

# Locate the kit files
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set cells_dir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set kit_spice [file join $cells_dir spice sg13g2_stdcell.spice]
set liberty   [file join $cells_dir lib sg13g2_stdcell_typ_1p20V_25C.lib]
foreach path [list $kit_spice $liberty $netlist_path] {
    if {![file exists $path]} {
        fail "missing file $path"
    }
}

# Read pin order and transistor count from the kit netlist
set cell ""
foreach line [split [read_text $kit_spice] "\n"] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        set pin_order($cell) [regexp -all -inline {\S+} $pins]
        set transistors($cell) 0
    } elseif {$cell ne "" && [regexp -nocase {^\s*[xm]\S*\s.*\ssg13_(lv|hv)_(nmos|pmos)\s} $line]} {
        incr transistors($cell)
    }
}
puts "netlist_to_spice: [array size pin_order] kit cells in [file tail $kit_spice]"

# Read input pins from the Liberty file
set cell ""
set pin ""
foreach line [split [read_text $liberty] "\n"] {
    if {[regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> cell]} {
        set pin ""
    } elseif {[regexp {^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> pin]} {
    } elseif {$pin ne "" && [regexp {^\s*direction\s*:\s*"?(\w+)"?} $line -> direction]} {
        set pin_direction($cell,$pin) $direction
    }
}

# Split the netlist into statements
set text [read_text $netlist_path]
regsub -all {/\*.*?\*/} $text "" text
regsub -all -line {//.*$} $text "" text

set module ""
set ports {}
set instances {}
foreach statement [split $text ";"] {
    set statement [string trim [regsub -all {\s+} $statement " "]]
    if {$statement eq "" || $statement eq "endmodule"} {
        continue
    }
    if {[regexp {^endmodule\s+(.*)$} $statement -> statement]} {
        set statement [string trim $statement]
    }
    if {[regexp {^module\s+(\S+)\s*\((.*)\)$} $statement -> module port_text]} {
        foreach port [split $port_text ","] {
            lappend ports [node_name $port]
        }
        continue
    }
    if {[regexp {^(input|output|inout|wire)\s} $statement]} {
        continue
    }
    if {[regexp {^assign\s} $statement]} {
        fail "assign statement left in the netlist ($statement)"
    }
    if {![regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell name connection_text]} {
        fail "cannot read statement: $statement"
    }
    if {![info exists pin_order($cell)]} {
        fail "$cell (instance $name) is not a kit cell"
    }
    set connections [dict create]
    foreach {-> pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $connection_text] {
        dict set connections $pin [string trim $net]
    }
    lappend instances [list $cell [node_name $name] $connections]
}
if {$module eq ""} {
    fail "no module found in $netlist_path"
}

# Write SPICE lines in kit pin order
# Pins are placed by name here, because Yosys write_spice uses Liberty pin order and
# leaves VDD and VSS open.
set lines {}
set fanout [dict create]
set total_transistors 0
foreach instance $instances {
    lassign $instance cell name connections
    set nodes {}
    foreach pin $pin_order($cell) {
        switch -- $pin {
            VDD { lappend nodes vdd; continue }
            VSS { lappend nodes vss; continue }
        }
        if {[dict exists $connections $pin] && [dict get $connections $pin] ne ""} {
            set node [node_name [dict get $connections $pin]]
        } elseif {[info exists pin_direction($cell,$pin)] && $pin_direction($cell,$pin) eq "output"} {
            set node "${name}_${pin}_open"
        } else {
            fail "input $pin of $name ($cell) is not connected"
        }
        lappend nodes $node
        dict incr fanout $node
    }
    dict for {pin net} $connections {
        if {[lsearch -exact $pin_order($cell) $pin] < 0} {
            fail "$cell has no pin $pin (instance $name)"
        }
    }
    lappend lines "X$name [join $nodes " "] $cell"
    incr total_transistors $transistors($cell)
}

# Estimate wire load from pin count
# One fF a net plus one half fF a pin, for a block of about 30 um by 30 um.
set loads {}
foreach node [lsort [dict keys $fanout]] {
    if {[string match *_open $node]} {
        continue
    }
    set femto [expr {1.0 + 0.5 * [dict get $fanout $node]}]
    lappend loads [format "Xwire_%s %s vss cparasitic c=%.1ff" $node $node $femto]
}

set channel [open $output_path w]
puts $channel "* rb_ctrl transistor-level netlist"
puts $channel "* Generated by rtl/netlist_to_spice.tcl from [file tail $netlist_path], which Yosys wrote from"
puts $channel "* rtl/rb_ctrl.sv with rtl/synth.tcl. Do not edit. Kit cells are supplied by name."
puts $channel ""
puts $channel ".subckt $module [join $ports " "] vdd vss"
puts $channel [join $lines "\n"]
puts $channel ""
puts $channel "* wire load"
puts $channel [join $loads "\n"]
puts $channel ".ends $module"
close $channel

puts "netlist_to_spice: wrote $output_path ([llength $lines] cells, [llength $loads] wire loads)"

# Write the transistor count for the ctrl bench
set count_path "[file rootname $output_path]_transistors.spice"
set channel [open $count_path w]
puts $channel "* transistors in [file tail $output_path]"
puts $channel ".param ${module}_transistors = $total_transistors"
close $channel
puts "netlist_to_spice: wrote $count_path ($total_transistors transistors)"
