ronboost supply current with no load

.include ronboost_bench.inc

.save v(clk) v(vout) v(xdut.vfb) v(vrst_src) v(vdd_src) v(xdut.sr) v(xdut.sb) v(xdut.dec) v(pgood) i(vsupply)
.param tstop={vdd < 1.1 ? 160u : 135u}
.tran 5n {tstop} 0 10n

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
run
wrdata waves.dat v(clk) v(vout) v(xdut.vfb) v(vrst_src) v(vdd_src) v(xdut.sr) v(xdut.sb) v(xdut.dec) v(pgood) i(vsupply)
rusage
quit
.endc
.end
