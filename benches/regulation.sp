ronboost regulation at 200 nA

.include ronboost_bench.inc

vload vout load 0
bload load 0 i=200n*min(1, max(0, v(load)) / 0.1)

.save v(clk) v(vout) v(xdut.vfb) v(vrst_src) v(vdd_src) v(xdut.sr) v(xdut.sb) v(xdut.dec) v(pgood) i(vsupply) i(vload)
.param tstop={vdd < 1.1 ? 95u : 72u}
.tran 5n {tstop} 0 10n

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
