ronboost regulation at 200 nA

.include ronboost_bench.inc

* precharge vout to 90 mV under each corner's target, below the band
* Ramp vout from 2 us to 8 us, past the release of reset. The comparator's clock shifter locks
* if vout rises by about a threshold within half a clock period (see the failure notes).
.param target={vdd < 1.1 ? 2.826 : vdd > 1.3 ? 2.563 : 2.702}
vprecharge precharge_src 0 pwl(0 0 2u 0 8u {target - 0.09})
.include precharge.inc

vload vout load 0
bload load 0 i=200n*min(1, max(0, v(load)) / 0.1)

.save v(clk) v(vout) v(xdut.vfb) v(vrst_src) v(vdd_src) v(xdut.sr) v(xdut.sb) v(xdut.dec) v(pgood) i(vsupply) i(vload) v(precharge_gate)
* The run must hold five whole pulse periods from the first low decision after the switch opens.
* At fast they end at 41.5 us (signoff sim signoff/ronboost.toml regulation --corner fast
* --samples 0 on commit 985ef4f, and the CI run of commit 0eeec6b, which ran to 47 us), so 44 us
* holds them with 2.5 us to spare; at typ and slow they end at 34.5 and 26.5 us.
.param tstop={vdd < 1.1 ? 28u : vdd > 1.3 ? 44u : 37u}
.tran 5n {tstop} 0 10n

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
run
wrdata waves.dat v(clk) v(vout) v(xdut.vfb) v(vrst_src) v(vdd_src) v(xdut.sr) v(xdut.sb) v(xdut.dec) v(pgood) i(vsupply) i(vload) v(precharge_gate)
rusage
quit
.endc
.end
