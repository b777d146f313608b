ronboost row-line step

.include ronboost_bench.inc

* precharge vout to 90 mV under each corner's target, as in the regulation bench
.param target={vdd < 1.1 ? 2.826 : vdd > 1.3 ? 2.563 : 2.702}
vprecharge precharge_src 0 pwl(0 0 2u 0 8u {target - 0.09})
.include precharge.inc

vload vout load 0
bload load 0 i=200n*min(1, max(0, v(load)) / 0.1)

* row line, 1 pF from 0 V, switched by a row-driver PMOS
* close it at least 3 us after pgood rises, 0.2 us after a pump edge
.param trow={vdd < 1.1 ? 31.7u : vdd > 1.3 ? 26.7u : 27.7u}
vrow row_gate 0 pwl(0 2.8 {trow} 2.8 {trow + 10n} 0)
xrow row row_gate vout vout sg13_hv_pmos w=10u l=0.45u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
crow row 0 1p

.save v(clk) v(vout) v(xdut.vfb) v(vrst_src) v(vdd_src) v(xdut.sr) v(xdut.sb) v(xdut.dec) v(pgood) i(vsupply) i(vload) v(precharge_gate) v(row_gate)
.param tstop={trow + 10u}
.tran 5n {tstop} 0 10n

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
.include ../build/stress_save.ctl
run
wrdata waves.dat v(clk) v(vout) v(xdut.vfb) v(vrst_src) v(vdd_src) v(xdut.sr) v(xdut.sb) v(xdut.dec) v(pgood) i(vsupply) i(vload) v(precharge_gate) v(row_gate)
.include ../build/stress_check.ctl
rusage
quit
.endc
.end
