ronboost power-up from 0 V

.include ronboost_bench.inc

* 200 nA load, eased in near 0 V so it cannot pull vout below ground
vload vout load 0
bload load 0 i=200n*min(1, max(0, v(load)) / 0.1)

.save v(clk) v(vout) v(xdut.vfb) v(vrst_src) v(vdd_src) v(xdut.sr) v(xdut.sb) v(xdut.dec) v(pgood) i(vsupply) i(vload)
* The run must hold five whole pulse periods from 3 us after pgood rises. They end at 66.5 us at
* typ and 63.5 us at fast (signoff sim signoff/ronboost.toml powerup --corner C --samples 0 on
* commit 985ef4f, which ran to 75 us), so 70 and 66 us hold them with 3.5 and 2.5 us to spare.
.param tstop={vdd < 1.1 ? 100u : vdd > 1.3 ? 66u : 70u}
.tran 5n {tstop} 0 10n

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
.include ../build/stress_save.ctl
run
wrdata waves.dat v(clk) v(vout) v(xdut.vfb) v(vrst_src) v(vdd_src) v(xdut.sr) v(xdut.sb) v(xdut.dec) v(pgood) i(vsupply) i(vload)
.include ../build/stress_check.ctl
rusage
quit
.endc
.end
