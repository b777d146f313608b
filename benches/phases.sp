ronboost phases bench

.include ../circuits/rb_phases.spice
.include ../circuits/rb_pump.spice

.param vtarget = '(vdd < 1.14) ? 2.83 : ((vdd > 1.26) ? 2.56 : 2.70)'

* supplies, split to measure the phases alone
* Every source starts at 0 V and ramps with the supplies, vout's hold too. With vout held up
* while the pump's supply is still at 0 V, the pump's stage nodes are set only by leakage and
* the operating point fails.
vlogic vdd_logic 0 pwl(0 0 1u {vdd})
vphase vdd_phase_src 0 pwl(0 0 1u {vdd})
rphase vdd_phase_src vdd_phase 1
vpump vdd_pump_src 0 pwl(0 0 1u {vdd})
rpump vdd_pump_src vdd_pump 1

* clock and reset through 1 kOhm
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 1.2u 0 1.202u {vdd})
rrst rst_src rst_n 1k

* slice enables, changed between rising edges as the controller does
venr enr_src 0 pwl(0 0 1u {vdd} 7u {vdd} 7.002u 0 9u 0 9.002u {vdd} 11u {vdd} 11.002u 0)
renr enr_src enr 1k
venb enb_src 0 pwl(0 0 3u 0 3.002u {vdd} 6u {vdd} 6.002u 0 7u 0 7.002u {vdd} 10u {vdd} 10.002u 0)
renb enb_src enb 1k

* toggles with enable
xtogr sr srn clk dr rst_n vdd_logic 0 sg13g2_dfrbp_1
xxorr dr sr enr vdd_logic 0 sg13g2_xor2_1
xtogb sb sbn clk db rst_n vdd_logic 0 sg13g2_dfrbp_1
xxorb db sb enb vdd_logic 0 sg13g2_xor2_1

* phases loaded by the pump
xphases sr sb p1r p2r s1r s2r p1b p2b s1b s2b vdd_phase 0 rb_phases
xpump p1r p2r s1r s2r p1b p2b s1b s2b vdd_pump vout 0 rb_pump
vhold hold 0 pwl(0 0 1u {vtarget})
rhold hold vout 1k

.tran 0.1n 13u 0 5n

* dead times of the regulation switch phases
.meas tran dr1 trig v(s1r) val='vdd/2' fall=1 td=1.3u targ v(s2r) val='vdd/2' rise=1 td=1.3u
.meas tran dr2 trig v(s2r) val='vdd/2' fall=1 td=1.3u targ v(s1r) val='vdd/2' rise=1 td=1.3u
.meas tran dr3 trig v(s1r) val='vdd/2' fall=2 td=1.3u targ v(s2r) val='vdd/2' rise=2 td=1.3u
.meas tran dr4 trig v(s2r) val='vdd/2' fall=2 td=1.3u targ v(s1r) val='vdd/2' rise=2 td=1.3u
.meas tran dr5 trig v(s1r) val='vdd/2' fall=3 td=1.3u targ v(s2r) val='vdd/2' rise=3 td=1.3u
.meas tran dr6 trig v(s2r) val='vdd/2' fall=3 td=1.3u targ v(s1r) val='vdd/2' rise=3 td=1.3u
.meas tran dr7 trig v(s1r) val='vdd/2' fall=4 td=1.3u targ v(s2r) val='vdd/2' rise=4 td=1.3u
.meas tran dr8 trig v(s2r) val='vdd/2' fall=4 td=1.3u targ v(s1r) val='vdd/2' rise=4 td=1.3u

* dead times of the boost switch phases
.meas tran db1 trig v(s1b) val='vdd/2' fall=1 td=1.3u targ v(s2b) val='vdd/2' rise=1 td=1.3u
.meas tran db2 trig v(s2b) val='vdd/2' fall=1 td=1.3u targ v(s1b) val='vdd/2' rise=1 td=1.3u
.meas tran db3 trig v(s1b) val='vdd/2' fall=2 td=1.3u targ v(s2b) val='vdd/2' rise=2 td=1.3u
.meas tran db4 trig v(s2b) val='vdd/2' fall=2 td=1.3u targ v(s1b) val='vdd/2' rise=2 td=1.3u
.meas tran db5 trig v(s1b) val='vdd/2' fall=3 td=1.3u targ v(s2b) val='vdd/2' rise=3 td=1.3u
.meas tran db6 trig v(s2b) val='vdd/2' fall=3 td=1.3u targ v(s1b) val='vdd/2' rise=3 td=1.3u

* complete switch phase pulses
.meas tran wr1 trig v(s2r) val='vdd/2' rise=1 td=1.3u targ v(s2r) val='vdd/2' fall=1 td=1.3u
.meas tran wr2 trig v(s2r) val='vdd/2' rise=2 td=1.3u targ v(s2r) val='vdd/2' fall=2 td=1.3u
.meas tran wr3 trig v(s2r) val='vdd/2' rise=3 td=1.3u targ v(s2r) val='vdd/2' fall=3 td=1.3u
.meas tran wr4 trig v(s2r) val='vdd/2' rise=4 td=1.3u targ v(s2r) val='vdd/2' fall=4 td=1.3u
.meas tran wr5 trig v(s1r) val='vdd/2' rise=1 td=1.3u targ v(s1r) val='vdd/2' fall=2 td=1.3u
.meas tran wr6 trig v(s1r) val='vdd/2' rise=2 td=1.3u targ v(s1r) val='vdd/2' fall=3 td=1.3u
.meas tran wr7 trig v(s1r) val='vdd/2' rise=3 td=1.3u targ v(s1r) val='vdd/2' fall=4 td=1.3u
.meas tran wb1 trig v(s2b) val='vdd/2' rise=1 td=1.3u targ v(s2b) val='vdd/2' fall=1 td=1.3u
.meas tran wb2 trig v(s2b) val='vdd/2' rise=2 td=1.3u targ v(s2b) val='vdd/2' fall=2 td=1.3u
.meas tran wb3 trig v(s2b) val='vdd/2' rise=3 td=1.3u targ v(s2b) val='vdd/2' fall=3 td=1.3u
.meas tran wb4 trig v(s1b) val='vdd/2' rise=1 td=1.3u targ v(s1b) val='vdd/2' fall=2 td=1.3u
.meas tran wb5 trig v(s1b) val='vdd/2' rise=2 td=1.3u targ v(s1b) val='vdd/2' fall=3 td=1.3u

* time with both switch phases of a pair low
.meas tran lowr integ par('(v(s1r) < vdd/2 && v(s2r) < vdd/2) ? 1 : 0') from=1.3u to=13u
.meas tran lowb integ par('(v(s1b) < vdd/2 && v(s2b) < vdd/2) ? 1 : 0') from=1.3u to=13u

* skew between the two plate phases of a slice, which must cross together
.meas tran kr1 trig v(p1r) val='vdd/2' fall=1 td=1.3u targ v(p2r) val='vdd/2' rise=1 td=1.3u
.meas tran kr2 trig v(p2r) val='vdd/2' fall=1 td=1.3u targ v(p1r) val='vdd/2' rise=1 td=1.3u
.meas tran kr3 trig v(p1r) val='vdd/2' fall=2 td=1.3u targ v(p2r) val='vdd/2' rise=2 td=1.3u
.meas tran kr4 trig v(p2r) val='vdd/2' fall=2 td=1.3u targ v(p1r) val='vdd/2' rise=2 td=1.3u
.meas tran kb1 trig v(p1b) val='vdd/2' fall=1 td=1.3u targ v(p2b) val='vdd/2' rise=1 td=1.3u
.meas tran kb2 trig v(p2b) val='vdd/2' fall=1 td=1.3u targ v(p1b) val='vdd/2' rise=1 td=1.3u
.meas tran kb3 trig v(p1b) val='vdd/2' fall=2 td=1.3u targ v(p2b) val='vdd/2' rise=2 td=1.3u

* plate phases left equal, which no complete phase allows
.meas tran equalr integ par('abs(v(p1r) - v(p2r)) < vdd/2 ? 1 : 0') from=1.3u to=13u
.meas tran equalb integ par('abs(v(p1b) - v(p2b)) < vdd/2 ? 1 : 0') from=1.3u to=13u

* plates move only after the switch phase that opens the falling plate's path
.meas tran lr1 trig v(s1r) val='vdd/2' fall=1 td=1.3u targ v(p1r) val='vdd/2' fall=1 td=1.3u
.meas tran lr2 trig v(s2r) val='vdd/2' fall=1 td=1.3u targ v(p2r) val='vdd/2' fall=1 td=1.3u
.meas tran lb1 trig v(s1b) val='vdd/2' fall=1 td=1.3u targ v(p1b) val='vdd/2' fall=1 td=1.3u
.meas tran lb2 trig v(s2b) val='vdd/2' fall=1 td=1.3u targ v(p2b) val='vdd/2' fall=1 td=1.3u

* order and edges of the regulation phases after each toggle, for the pump core bench
.meas tran open_up trig v(sr) val='vdd/2' rise=1 td=1.3u targ v(s1r) val='vdd/2' fall=1 td=1.3u
.meas tran close_up trig v(sr) val='vdd/2' rise=1 td=1.3u targ v(s2r) val='vdd/2' rise=1 td=1.3u
.meas tran plate_up trig v(sr) val='vdd/2' rise=1 td=1.3u targ v(p1r) val='vdd/2' fall=1 td=1.3u
.meas tran open_down trig v(sr) val='vdd/2' fall=1 td=1.3u targ v(s2r) val='vdd/2' fall=1 td=1.3u
.meas tran close_down trig v(sr) val='vdd/2' fall=1 td=1.3u targ v(s1r) val='vdd/2' rise=1 td=1.6u
.meas tran plate_down trig v(sr) val='vdd/2' fall=1 td=1.3u targ v(p2r) val='vdd/2' fall=1 td=1.3u
.meas tran plate_fall trig v(p1r) val='0.9 * vdd' fall=1 td=1.3u targ v(p1r) val='0.1 * vdd' fall=1 td=1.3u
.meas tran plate_rise trig v(p2r) val='0.1 * vdd' rise=1 td=1.3u targ v(p2r) val='0.9 * vdd' rise=1 td=1.3u
.meas tran switch_fall trig v(s1r) val='0.9 * vdd' fall=1 td=1.3u targ v(s1r) val='0.1 * vdd' fall=1 td=1.3u
.meas tran switch_rise trig v(s2r) val='0.1 * vdd' rise=1 td=1.3u targ v(s2r) val='0.9 * vdd' rise=1 td=1.3u

* phases supply over ten whole periods
.meas tran iph avg i(vphase) from=2u to=12u

* figures
.meas tran dead_min_ns param='1e9 * min(min(min(min(dr1, dr2), min(dr3, dr4)), min(min(dr5, dr6), min(dr7, dr8))), min(min(db1, db2), min(min(db3, db4), min(db5, db6))))'
.meas tran dead_max_ns param='1e9 * max(max(max(max(dr1, dr2), max(dr3, dr4)), max(max(dr5, dr6), max(dr7, dr8))), max(max(db1, db2), max(max(db3, db4), max(db5, db6))))'
.meas tran runt_ns param='1e9 * min(min(min(min(wr1, wr2), min(wr3, wr4)), min(min(wr5, wr6), wr7)), min(min(min(wb1, wb2), wb3), min(wb4, wb5)))'
.meas tran frozen param='(lowr > 400n || lowb > 300n) ? 1 : 0'
.meas tran plate_skew_ns param='1e9 * max(max(max(abs(kr1), abs(kr2)), max(abs(kr3), abs(kr4))), max(max(abs(kb1), abs(kb2)), abs(kb3)))'
.meas tran plate_equal_ns param='1e9 * max(equalr, equalb)'
.meas tran plate_lead_ns param='1e9 * min(min(lr1, lr2), min(lb1, lb2))'
.meas tran iphases_na param='-iph * 1e9'
.meas tran switch_open_ns param='1e9 * max(open_up, open_down)'
.meas tran switch_close_ns param='1e9 * max(close_up, close_down)'
.meas tran plate_cross_ns param='1e9 * max(plate_up, plate_down)'
.meas tran plate_edge_ns param='1e9 * max(plate_fall, plate_rise)'
.meas tran switch_edge_ns param='1e9 * max(switch_fall, switch_rise)'
.meas tran qtoggle_fc param='-iph * 10u / 14 * 1e15'
.end
