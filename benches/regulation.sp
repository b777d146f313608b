ronboost regulation at 200 nA

.param ramp_s=10n release_s=1u clock_delay_s=0.5u
.include ronboost_bench.inc

.include start_near_target.inc

vload vout load 0
bload load 0 i=200n*min(1, max(0, v(load)) / 0.1)

.save v(clk) v(vout) v(xdut.vfb) v(vrst_src) v(vdd_src) v(xdut.sr) v(xdut.sb) v(xdut.dec) v(pgood) i(vsupply) i(vload)
.tran 5n 40u 0 10n uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
run
wrdata waves.dat v(clk) v(vout) v(xdut.vfb) v(vrst_src) v(vdd_src) v(xdut.sr) v(xdut.sb) v(xdut.dec) v(pgood) i(vsupply) i(vload)
rusage
quit
.endc
.end
