ronboost comparator bench

.include ../circuits/rb_replica.spice
.include ../circuits/rb_comparator.spice

.param offset_step = 1m

* supply vdd, with the load cells on their own source
vsupply vdd 0 pwl(0 0 2u {vdd})
vlogic vdd_logic 0 pwl(0 0 2u {vdd})
vhalf half 0 dc {vdd / 2}

* find the target with a servo
* A second replica is held at vfb = vrst by an ideal loop, so the bench finds the target at any corner.
vtarget_ref vrst_ideal 0 dc {vrst}
itarget 0 ibias_ref dc 10n
rtarget ibias_ref 0 1g
xtarget vout_ref vfb_ref ibias_ref 0 rb_replica
ctarget vfb_ref 0 80f
eservo vout_ref 0 vrst_ideal vfb_ref 1e5

* shape vout
* It ramps up from 0 V, sits at the target with steps and a slow ramp, then ramps down.
vabsolute absolute 0 pwl(0 0 3u 0 5u 1.0 14u 1.9 31.5u 2.25 33u 0 86.5u 0 87u 2.25 109u 1.7)
vweight weight 0 pwl(0 0 31.5u 0 33u 1 86.5u 1 87u 0)
vrelative relative 0 pwl(0 0 49.5u 0 49.502u -0.02 50.5u -0.02 50.502u 0.02 51.5u 0.02 51.502u -0.02
+ 52.5u -0.02 52.502u 0.02 53.5u 0.02 53.502u -0.015 56u -0.015 86u 0.015)
bvout vout 0 v = v(absolute) + v(weight) * (v(vout_ref) + v(relative))
vmeter vout vout_dut dc 0

* bias the replica with 1 GOhm beside the source
ibias 0 ibias dc 10n
rbias ibias 0 1g

* drive vrst through 10 kOhm with 1 pF on the pin
* It alternates with 0.2 V while vout rises, so that both answers are checked at low vout.
vreference vrst_src 0 pulse({vrst} 0.2 3.5u 2n 2n 998n 2u)
bvrst vrst_gated 0 v = time < 31.5u ? v(vrst_src) : {vrst}
rreference vrst_gated vrst 10k
creference vrst 0 1p

* drive clk through 1 kOhm with 2 ns edges
* It is held high from 35.5 us to 40 us, so that vfb settles with the comparator in reset.
.include clock_edges.inc
bclock clk_src 0 v = (time > 35.6u && time < 39.9u) ? v(vdd) : v(clk_full) * v(vdd) / {vdd}
rclock clk_src clk 1k

* place the replica and the comparator
xrep vout vfb ibias 0 rb_replica
xdut vfb vrst clk dec rdy vout_dut vdd 0 rb_comparator

* load dec and rdy with one cell input each
xdec_load dec_n dec vdd_logic 0 sg13g2_inv_1
xrdy_load rdy_n rdy vdd_logic 0 sg13g2_inv_1

* sample the checks
* The expected dec follows vrst by half a period, and is compared just before each rising edge.
vexpect expect 0 pulse(1 0 4.0u 2n 2n 998n 2u)
bwrong wrong 0 v = (time > 3u && time < 31.5u && abs(v(dec) / v(vdd) - v(expect)) > 0.5) ? 1 : 0
vsample_rise sample_rise 0 pulse(0 1 0.485u 1n 1n 8n 1u)
swrong wrong wrong_held sample_rise 0 sampler
cwrong wrong_held 0 1p
bdiff diff 0 v = v(vrst) - v(vfb)
vsample_fall sample_fall 0 pulse(0 1 0.990u 1n 1n 8n 1u)
sdiff diff diff_held sample_fall 0 sampler
cdiff diff_held 0 1p
.model sampler sw vt=0.5 vh=0.1 ron=100 roff=1e15
.ic v(wrong_held)=1

.tran 10n 109u 0 20n

* find the lowest vout from which every decision is right
.meas tran dec_min_v find v(vout) when v(wrong_held)=0.5 fall=last

* measure rdy on the rising and falling ramps
.meas tran rdy_early_v max v(rdy) from=2u to=5u
.meas tran rdy_on_v find v(vout) when v(rdy)=v(half) rise=1
.meas tran rdy_off_v find v(vout) when v(rdy)=v(half) fall=1 td=87u
.meas tran rdy_margin_v param='rdy_on_v - dec_min_v'

* compare vfb at five decisions with its settled value
.meas tran vfb_settled find v(vfb) at=39.85u
.meas tran vfb_d1 find v(vfb) at=43.001u
.meas tran vfb_d2 find v(vfb) at=44.001u
.meas tran vfb_d3 find v(vfb) at=45.001u
.meas tran vfb_d4 find v(vfb) at=46.001u
.meas tran vfb_d5 find v(vfb) at=47.001u
.meas tran vfb_err_mv param='1000 * max(max(max(abs(vfb_d1 - vfb_settled), abs(vfb_d2 - vfb_settled)),
+ max(abs(vfb_d3 - vfb_settled), abs(vfb_d4 - vfb_settled))), abs(vfb_d5 - vfb_settled))'

* average the currents, seven periods at the target and four with dec toggling
.meas tran ivout avg i(vmeter) from=42.5u to=49.5u
.meas tran ivdd avg i(vsupply) from=42.5u to=49.5u
.meas tran ivout_na param='ivout * 1e9'
.meas tran ivdd_na param='-ivdd * 1e9'
.meas tran ivout_toggle avg i(vmeter) from=49.5u to=53.5u
.meas tran ivdd_toggle avg i(vsupply) from=49.5u to=53.5u
.meas tran ivout_toggle_na param='ivout_toggle * 1e9'
.meas tran ivdd_toggle_na param='-ivdd_toggle * 1e9'

* time the decision for 20 mV steps of vout
.meas tran t_dec_rise trig v(clk) val={vdd / 2} fall=1 td=51.6u targ v(dec) val={vdd / 2} rise=1 td=51.6u
.meas tran t_dec_fall trig v(clk) val={vdd / 2} fall=1 td=50.6u targ v(dec) val={vdd / 2} fall=1 td=50.6u
.meas tran delay_ns param='1e9 * max(t_dec_rise, t_dec_fall)'

* find the offset on a slow ramp across the target
* The held sample is the first decision with dec low, so half a step is added to reach the midpoint.
.meas tran offset_v find v(diff_held) when v(dec)=v(half) fall=1 td=56u
.meas tran offset_mv param='1000 * (offset_v + offset_step / 2)'
.meas tran target_v find v(vout_ref) at=45u

* bound the device stress by the widest node span
* Every other inner node lies between vss and vout, so this bounds each terminal pair.
.meas tran stress_v max par('max(max(v(vout_dut), v(xdut.clk_hv)), v(xdut.clkb_hv)) - min(min(0, v(xdut.clk_hv)), v(xdut.clkb_hv))')
.end
