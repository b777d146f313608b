* ronboost whole-circuit bench sources

.include ../circuits/rb_replica.spice
.include ../circuits/rb_comparator.spice
.include ../build/rb_ctrl.spice
.include ../circuits/rb_phases.spice
.include ../circuits/rb_pump.spice
.include ../circuits/rb_reservoir.spice
.include ../circuits/ronboost.spice

* supply ramp from 0 V in 2 us, through 1 Ohm
vsupply vdd_src 0 pwl(0 0 2u {vdd})
rsupply vdd_src vdd 1

* clock, and reset released at 3 us, through 1 kOhm with 2 ns edges
* clk comes from the system's vdd domain, so its high level follows the supply ramp. With a
* 1.2 V clock, mismatch sample 5 of the regulation bench stopped at 0.79 us, with the cells at
* 0.47 V; this change alone did not end such stops (note on clock-edge stops).
.include clock_edges.inc
bclock clk_src 0 v=v(clk_full)*v(vdd_src)/{vdd}
rclock clk_src clk 1k
vreset rst_src 0 pwl(0 0 3u 0 3.002u {vdd})
rreset rst_src rst_n 1k

* reset level through 10 kOhm with 1 pF on the pin
vreference vrst_src 0 dc {vrst}
rreference vrst_src vrst 10k
creference vrst 0 1p

* bias current with 1 GOhm beside it
ibias 0 ibias dc 10n
rbias ibias 0 1g

xdut vdd 0 clk rst_n ibias vrst vout pgood ronboost
cpgood pgood 0 10f
