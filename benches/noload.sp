ronboost supply current with no load

.param ramp_s=10n release_s=1u
.include ronboost_bench.inc

* start near each corner's target
.param vstart={vdd > 1.3 ? 2.56 : vdd < 1.1 ? 2.83 : 2.70}
.ic v(vout)={vstart}

.save v(clk) v(vout) v(xdut.vfb) v(vrst_src) v(vdd_src) v(xdut.sr) v(xdut.sb) v(xdut.dec) v(pgood) i(vsupply)
.tran 5n 60u 0 20n

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
run
wrdata waves.dat v(clk) v(vout) v(xdut.vfb) v(vrst_src) v(vdd_src) v(xdut.sr) v(xdut.sb) v(xdut.dec) v(pgood) i(vsupply)
.endc
.end
