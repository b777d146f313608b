# rb_ctrl constraints

current_design rb_ctrl

# Clock at 1 MHz
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_clock_transition 2.0 [get_clocks clk]

# Decisions from the comparator
# dec and rdy are launched by the comparator's latch on the falling edge and reach the pins
# 5 to 100 ns later.
set_input_delay -clock clk -clock_fall -max 100.0 [get_ports {dec rdy}]
set_input_delay -clock clk -clock_fall -min 5.0 [get_ports {dec rdy}]

# Reset from the system clock domain
set_input_delay -clock clk -max 100.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# Toggles into rb_phases and pgood
set_output_delay -clock clk -max 20.0 [get_ports {sr sb pgood}]
set_output_delay -clock clk -min 0.0 [get_ports {sr sb pgood}]
set_load 0.005 [get_ports {sr sb pgood}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {dec rdy rst_n}]

# Derate by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Propagate the clock once the tree exists
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
