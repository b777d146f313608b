ronboost model fit, comparator and controller

* The bench sets target_fit from the replica fit before this deck runs.

* supplies: comparator and controller on their own sources
vsupply vdd 0 pwl(0 0 2u {vdd})
vlogic vdd_ctrl 0 pwl(0 0 2u {vdd})

* clock and reset as in the whole circuit
.include ../benches/clock_edges.inc
bclock clk_src 0 v=v(clk_full)*v(vdd)/{vdd}
rclock clk_src clk 1k
vreset rst_src 0 pwl(0 0 3u 0 3.002u {vdd})
rreset rst_src rst_n 1k

* vout rises at 0.45 V/us, holds 15 mV over the target, then falls at 2 mV/us across it
* The hold lasts until pgood has risen and the clock gate has closed.
vvout vout 0 pwl(0 0 2u 0 8u {target_fit + 0.015} 22u {target_fit + 0.015} 37u {target_fit - 0.015})
vmeter vout vout_comparator dc 0
vmeter_replica vout vout_replica dc 0

* reset level through 10 kOhm with 1 pF on the pin, bias with 1 GOhm beside it
vreference vrst_src 0 dc {vrst}
rreference vrst_src vrst 10k
creference vrst 0 1p
ibias 0 ibias dc 10n
rbias ibias 0 1g

* replica, comparator and controller as in the top cell
xreplica vout_replica vfb ibias 0 rb_replica
xcomparator vfb vrst clk dec rdy vout_comparator vdd 0 rb_comparator
xctrl clk rst_n dec rdy sr sb pgood vdd_ctrl 0 rb_ctrl

* the phase generator's inputs and the pgood wire
csr sr 0 5f
csb sb 0 5f
cpgood pgood 0 10f

.save v(clk) v(vout) v(vfb) v(vrst_src) v(vdd) v(dec) v(rdy) v(pgood) v(sr) v(sb) i(vmeter) i(vmeter_replica) i(vsupply) i(vlogic)
.tran 5n 38u 0 10n

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
run
wrdata fit_comparator.dat v(clk) v(vout) v(vfb) v(vrst_src) v(vdd) v(dec) v(rdy) v(pgood) v(sr) v(sb) i(vmeter) i(vmeter_replica) i(vsupply) i(vlogic)
rusage
quit
.endc
.end
