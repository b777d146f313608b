* ronboost top cell

.subckt ronboost vdd vss clk rst_n ibias vrst vout pgood
xreplica vout vfb ibias vss rb_replica
xcomparator vfb vrst clk dec rdy vout vdd vss rb_comparator
xctrl clk rst_n dec rdy sr sb pgood vdd vss rb_ctrl
xphases sr sb p1r p2r s1r s2r p1b p2b s1b s2b vdd vss rb_phases
xpump p1r p2r s1r s2r p1b p2b s1b s2b vdd vout vss rb_pump
xreservoir vout vss rb_reservoir
.ends ronboost
