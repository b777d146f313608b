# Tests of the gate-level to SPICE conversion

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass}

set here [file dirname [file normalize [info script]]]
set script [file join $here .. rtl netlist_to_spice.tcl]
set folder [makeDirectory netlist_out]

testConstraint kit [expr {[info exists ::env(PDK_ROOT)] && [file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2]]}]

proc text_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Convert one case and return the exit code and output
proc convert {name} {
    global here script folder
    set code [catch {exec [info nameofexecutable] $script [file join $here cases $name.v] [file join $folder $name.spice] 2>@1} output]
    return [list $code $output]
}

test netlist-count {a nand2, an inverter and a flip-flop count 4 + 2 + 32 transistors} -constraints kit -body {
    lassign [convert three_cells] code output
    list $code [string trim [lindex [split [text_of [file join $folder three_cells_transistors.spice]] "\n"] 1]]
} -result {0 {.param three_cells_transistors = 38}}

test netlist-pins {each cell is written in the kit's pin order with the supplies last} -constraints kit -body {
    convert three_cells
    lsearch -inline -all [split [text_of [file join $folder three_cells.spice]] "\n"] X*
} -result {{Xgate_nand nand_out a b vdd vss sg13g2_nand2_1} {Xgate_inv inv_out nand_out vdd vss sg13g2_inv_1} {Xflop q clk inv_out rst_n vdd vss sg13g2_dfrbpq_1} {Xwire_a a vss cparasitic c=1.5f} {Xwire_b b vss cparasitic c=1.5f} {Xwire_clk clk vss cparasitic c=1.5f} {Xwire_inv_out inv_out vss cparasitic c=2.0f} {Xwire_nand_out nand_out vss cparasitic c=2.0f} {Xwire_q q vss cparasitic c=1.5f} {Xwire_rst_n rst_n vss cparasitic c=1.5f}}

test netlist-unknown-cell {a cell that the kit does not have fails} -constraints kit -body {
    lassign [convert unknown_cell] code output
    list $code [string match "*nokit_inv_1*is not a kit cell*" $output]
} -result {1 1}

test netlist-missing {a missing netlist fails} -constraints kit -body {
    lassign [convert no_such_netlist] code output
    list $code [string match "*missing file*" $output]
} -result {1 1}

cleanupTests
