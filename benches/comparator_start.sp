ronboost comparator start bench

.include ../circuits/rb_replica.spice
.include ../circuits/rb_comparator.spice

* supply vdd, with the load cells on their own source
vsupply vdd 0 pwl(0 0 2u {vdd})
vlogic vdd_logic 0 pwl(0 0 2u {vdd})
vhalf half 0 dc {vdd / 2}

* shape vout
* It climbs 20 mV a period from 0.4 V to 1.6 V, then 5 mV a period from 1.95 V to 2.3 V.
* No step is faster than 0.2 V/us, well under the clock shifter's 0.65 V/us.
vvout vout_src 0 pwl(0 0 3u 0 4u 0.4 64u 1.6 66u 1.95 136u 2.3 137u 2.3)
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
* dec must be low after a decision against 0.2 V and high after one against 1.8 V.
vexpect expect 0 pulse(1 0 4.0u 2n 2n 998n 2u)
bexpect expect_gated 0 v = time < 65u ? v(expect) : 1
bwrong wrong 0 v = (time > 3u && abs(v(dec) / v(vdd) - v(expect_gated)) > 0.5) ? 1 : 0
vsample_rise sample_rise 0 pulse(0 1 0.485u 1n 1n 8n 1u)
swrong wrong wrong_held sample_rise 0 sampler
cwrong wrong_held 0 1p

* hold vout 10 ns before each decision
vsample_fall sample_fall 0 pulse(0 1 0.990u 1n 1n 8n 1u)
bvout_copy vout_copy 0 v = v(vout)
svout vout_copy vout_held sample_fall 0 sampler
cvout vout_held 0 1p
.model sampler sw vt=0.5 vh=0.1 ron=100 roff=1e15
.ic v(wrong_held)=1

.tran 10n 137u 0 20n

* find the lowest vout from which every decision is right
.meas tran start_dec_min_v find v(vout_held) when v(wrong_held)=0.5 fall=last
.meas tran start_wrong_last find v(wrong_held) at=136.9u

* find rdy's threshold, the vout of the decision that raised it
.meas tran start_rdy_early_v max v(rdy) from=2u to=60u
.meas tran start_rdy_on_v find v(vout_held) when v(rdy)=v(half) rise=1
.meas tran start_rdy_margin_v param='start_rdy_on_v - start_dec_min_v'

.end
