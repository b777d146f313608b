model flatten case

.include sources.inc
.include ../../../circuits/rb_pump.spice
.include ../../../build/rb_ctrl.spice
vtop a 0 dc 1
.end
