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
* It climbs as in the start bench, because a faster rise to the sweep stopped ngspice at rising
* clock edges. It climbs 20 mV a period from 0.4 V to 1.6 V, then 5 mV a period from 1.95 V to 2.3 V, then
* 2 mV a period across the target from 80 mV below to 80 mV above. The wide sweep keeps the
* threshold inside it when the replica's own mismatch moves vfb by tens of mV.
* No step is faster than 0.2 V/us, well under the clock shifter's 0.65 V/us.
vvout vout_src 0 pwl(0 0 3u 0 4u 0.4 64u 1.6 66u 1.95 136u 2.3 140u {vcenter - 0.08} 141u {vcenter - 0.08}
+ 221u {vcenter + 0.08})
rvout vout_src vout 100
vmeter vout vout_dut dc 0

* bias the replica with 1 GOhm beside the source
ibias 0 ibias dc 10n
rbias ibias 0 1g

* drive vrst through 10 kOhm with 1 pF on the pin
* It alternates with 0.2 V on the slow climb, so that both answers are checked at each level.
vreference vrst_src 0 pulse({vrst} 0.2 3.5u 2n 2n 998n 2u)
bvrst vrst_gated 0 v = time < 64.5u ? v(vrst_src) : {vrst}
rreference vrst_gated vrst 10k
creference vrst 0 1p

* drive clk through 1 kOhm with 2 ns edges
.include clock_edges.inc
bclock clk_src 0 v = v(clk_full) * v(vdd) / {vdd}
rclock clk_src clk 1k

* place the replica and the comparator
xrep vout vfb ibias 0 rb_replica
xdut vfb vrst clk dec rdy vout_dut vdd 0 rb_comparator

* load dec and rdy with one cell input each
xdec_load dec_n dec vdd_logic 0 sg13g2_inv_1
xrdy_load rdy_n rdy vdd_logic 0 sg13g2_inv_1

* check each decision just before the next rising edge
* These checks are not read here. They are kept so that the deck takes the same time steps as
* the start bench up to the sweep.
* dec must be low after a decision against 0.2 V and high after one against 1.8 V.
vexpect expect 0 pulse(1 0 4.0u 2n 2n 998n 2u)
bexpect expect_gated 0 v = time < 65u ? v(expect) : 1
bwrong wrong 0 v = (time > 3u && time < 137u && abs(v(dec) / v(vdd) - v(expect_gated)) > 0.5) ? 1 : 0
vsample_rise sample_rise 0 pulse(0 1 0.485u 1n 1n 8n 1u)
swrong wrong wrong_held sample_rise 0 sampler
cwrong wrong_held 0 1p

* hold vout and vrst - vfb 10 ns before each decision
vsample_fall sample_fall 0 pulse(0 1 0.990u 1n 1n 8n 1u)
bvout_copy vout_copy 0 v = v(vout)
svout vout_copy vout_held sample_fall 0 sampler
cvout vout_held 0 1p
bdiff diff 0 v = v(vrst) - v(vfb)
sdiff diff diff_held sample_fall 0 sampler
cdiff diff_held 0 1p
.model sampler sw vt=0.5 vh=0.1 ron=100 roff=1e15
.ic v(wrong_held)=1

.tran 10n 222u 0 20n

* find the offset on the sweep across the target
* The held sample is the first decision with dec low, so half a step is added to reach the midpoint.
.meas tran sweep_dec_first find v(dec) at=141.4u
.meas tran sweep_offset_v find v(diff_held) when v(dec)=v(half) fall=1 td=141.5u
.meas tran sweep_offset_mv param='1000 * (sweep_offset_v + offset_step / 2)'
.end
