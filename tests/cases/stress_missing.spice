* stress test circuit with an undefined block

.subckt top vdd vss high
xstage vdd high vss absent_block
.ends top
