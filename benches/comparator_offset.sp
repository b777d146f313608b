ronboost comparator offset sweep bench

.include ../circuits/rb_replica.spice
.include ../circuits/rb_comparator.spice

* supply vdd, with the load cells on their own source
vsupply vdd 0 pwl(0 0 2u {vdd})
vlogic vdd_logic 0 pwl(0 0 2u {vdd})
vhalf half 0 dc {vdd / 2}

* typical target of the replica bench
.param vcenter = 2.70
.param offset_step = 2m

* shape vout
* It rises at 0.38 V/us, under the clock shifter's 0.65 V/us, then sweeps 2 mV a period across
* the target from 80 mV below to 80 mV above. The wide sweep keeps the threshold inside it when
* the replica's own mismatch moves vfb by tens of mV.
vvout vout_src 0 pwl(0 0 3u 0 9u 2.3 10u {vcenter - 0.08} 11u {vcenter - 0.08} 91u {vcenter + 0.08})
rvout vout_src vout 100
vmeter vout vout_dut dc 0

* bias the replica with 1 GOhm beside the source
ibias 0 ibias dc 10n
rbias ibias 0 1g

* drive vrst through 10 kOhm with 1 pF on the pin
rreference vrst_src vrst 10k
vreference vrst_src 0 dc {vrst}
creference vrst 0 1p

* drive clk through 1 kOhm with 2 ns edges
vclock clk_free 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
bclock clk_src 0 v = v(clk_free) * v(vdd) / {vdd}
rclock clk_src clk 1k

* place the replica and the comparator
xrep vout vfb ibias 0 rb_replica
xdut vfb vrst clk dec rdy vout_dut vdd 0 rb_comparator

* load dec and rdy with one cell input each
xdec_load dec_n dec vdd_logic 0 sg13g2_inv_1
xrdy_load rdy_n rdy vdd_logic 0 sg13g2_inv_1

* hold vrst - vfb 10 ns before each decision
vsample_fall sample_fall 0 pulse(0 1 0.990u 1n 1n 8n 1u)
bdiff diff 0 v = v(vrst) - v(vfb)
sdiff diff diff_held sample_fall 0 sampler
cdiff diff_held 0 1p
.model sampler sw vt=0.5 vh=0.1 ron=100 roff=1e15

.tran 10n 92u 0 20n

* find the offset on the sweep across the target
* The held sample is the first decision with dec low, so half a step is added to reach the midpoint.
.meas tran sweep_dec_first find v(dec) at=11.4u
.meas tran sweep_offset_v find v(diff_held) when v(dec)=v(half) fall=1 td=11.5u
.meas tran sweep_offset_mv param='1000 * (sweep_offset_v + offset_step / 2)'
.end
