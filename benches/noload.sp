ronboost supply current with no load

.include ronboost_bench.inc

* precharge vout to 60 mV under the typical target
* Ramp vout from 2 us to 7.5 us, slowly enough for the comparator's clock shifter, and hold it
* 30 mV over the target first. The low decision there clears the count of high decisions, so the
* three regulation edges that bring vout back after the switch opens stay short of full strength.
.param target=2.702
vprecharge precharge_src 0 pwl(0 0 2u 0 7.5u {target + 0.03} 8.6u {target + 0.03} 8.65u {target - 0.06})
.include precharge.inc

.save v(clk) v(vout) v(xdut.vfb) v(vrst_src) v(vdd_src) v(xdut.sr) v(xdut.sb) v(xdut.dec) v(pgood) i(vsupply) v(precharge_gate)
.param tstop=45u
.tran 5n {tstop} 0 10n

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
run
wrdata waves.dat v(clk) v(vout) v(xdut.vfb) v(vrst_src) v(vdd_src) v(xdut.sr) v(xdut.sb) v(xdut.dec) v(pgood) i(vsupply) v(precharge_gate)
rusage
quit
.endc
.end
