# rb_ctrl synthesis

yosys -import

set root    [file normalize [file join [file dirname [info script]] ..]]
set source  [file join $root rtl rb_ctrl.sv]
set output  [file join $root build rb_ctrl.v]
set maximum_flops 8

# Locate the kit Liberty
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    puts stderr "synth: PDK_ROOT is not set"
    exit 1
}
set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
if {![file exists $liberty]} {
    puts stderr "synth: kit Liberty not found: $liberty"
    exit 1
}

# Keep analog-only and oversized cells out of the mapping
set avoid {sg13g2_antennanp sg13g2_sighold sg13g2_decap_* sg13g2_fill_* sg13g2_dlygate* sg13g2_*_2 sg13g2_*_4 sg13g2_*_8 sg13g2_*_16}
set avoid_args {}
foreach cell $avoid {
    lappend avoid_args -dont_use $cell
}

# Read the design
file mkdir [file dirname $output]
puts "synth: reading $source"
read_liberty -lib $liberty
read_slang $source --top rb_ctrl
hierarchy -check -top rb_ctrl

# Map onto kit cells
synth -top rb_ctrl -flatten
dfflibmap -liberty $liberty {*}$avoid_args
opt -purge
# Map for area, because leakage of the 1.2 V cells sets the fast-corner current.
abc -liberty $liberty {*}$avoid_args -script {+strash;dch,-f;map,-a;topo}
opt_clean -purge

# Tie constants and buffer port-to-port nets
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert
tee -o [file join $root build rb_ctrl.stat] stat -liberty $liberty

# Enforce the flip-flop budget
set flops [llength [regexp -all -inline {\S+} [tee -q -s result.string select -list t:sg13g2_df*]]]
puts "synth: $flops flip-flops (at most $maximum_flops)"
if {$flops > $maximum_flops} {
    puts stderr "synth: too many flip-flops"
    exit 1
}
set gates [llength [regexp -all -inline {\S+} [tee -q -s result.string select -list t:sg13g2_lgcp_1]]]
puts "synth: $gates clock gates"
if {$gates != 1} {
    puts stderr "synth: expected exactly one sg13g2_lgcp_1 clock gate"
    exit 1
}

# Check that every flip-flop runs from the gated clock and resets from rst_n alone
proc pin_nets {cells pin} {
    return [lsort -unique [regexp -all -inline {\S+} [tee -q -s result.string select -list $cells %x:+\[$pin\] $cells %d]]]
}
set gated [pin_nets t:sg13g2_lgcp_1 GCLK]
set clocks [pin_nets t:sg13g2_df* CLK]
set resets [pin_nets t:sg13g2_df* RESET_B]
puts "synth: flip-flop clocks $clocks, resets $resets"
if {$clocks ne $gated} {
    puts stderr "synth: a flip-flop is clocked from something other than the gated clock ($clocks)"
    exit 1
}
if {$resets ne {rb_ctrl/rst_n}} {
    puts stderr "synth: a flip-flop is reset from something other than rst_n ($resets)"
    exit 1
}

# Write the gate-level netlist
write_verilog -noattr -noexpr -nohex -nodec $output
puts "synth: wrote $output"
