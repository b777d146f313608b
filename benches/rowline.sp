ronboost row-line step

.param ramp_s=10n release_s=1u clock_delay_s=0.5u
.include ronboost_bench.inc

.include start_near_target.inc

vload vout load 0
bload load 0 i=200n*min(1, max(0, v(load)) / 0.1)

* row line, 1 pF from 0 V, switched on mid-period by a row-driver PMOS
vrow row_gate 0 pwl(0 2.8 25.2u 2.8 25.21u 0)
xrow row row_gate vout vout sg13_hv_pmos w=10u l=0.45u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
crow row 0 1p

.save v(clk) v(vout) v(xdut.vfb) v(vrst_src) v(vdd_src) v(xdut.sr) v(xdut.sb) v(xdut.dec) v(pgood) i(vsupply) i(vload) v(row_gate)
.tran 5n 65u 0 10n uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
.include ../build/stress_save.ctl
run
wrdata waves.dat v(clk) v(vout) v(xdut.vfb) v(vrst_src) v(vdd_src) v(xdut.sr) v(xdut.sb) v(xdut.dec) v(pgood) i(vsupply) i(vload) v(row_gate)
.include ../build/stress_check.ctl
rusage
quit
.endc
.end
