ronboost phases bench

.include ../circuits/rb_phases.spice
.include ../circuits/rb_pump.spice

.param vtarget = '(vdd < 1.14) ? 2.83 : ((vdd > 1.26) ? 2.56 : 2.70)'

* supplies, split to measure the phases alone
vlogic vdd_logic 0 dc {vdd}
vphase vdd_phase_src 0 dc {vdd}
rphase vdd_phase_src vdd_phase 1
vpump vdd_pump_src 0 dc {vdd}
rpump vdd_pump_src vdd_pump 1

* clock and reset through 1 kOhm
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 0.2u 0 0.202u {vdd})
rrst rst_src rst_n 1k

* slice enables, changed between rising edges as the controller does
venr enr_src 0 pwl(0 {vdd} 6u {vdd} 6.002u 0 8u 0 8.002u {vdd} 10u {vdd} 10.002u 0)
renr enr_src enr 1k
venb enb_src 0 pwl(0 0 2u 0 2.002u {vdd} 5u {vdd} 5.002u 0 6u 0 6.002u {vdd} 9u {vdd} 9.002u 0)
renb enb_src enb 1k

* toggles with enable
xtogr sr srn clk dr rst_n vdd_logic 0 sg13g2_dfrbp_1
xxorr dr sr enr vdd_logic 0 sg13g2_xor2_1
xtogb sb sbn clk db rst_n vdd_logic 0 sg13g2_dfrbp_1
xxorb db sb enb vdd_logic 0 sg13g2_xor2_1

* phases loaded by the pump
xphases sr sb p1r p2r p1b p2b vdd_phase 0 rb_phases
xpump p1r p2r p1b p2b vdd_pump vout 0 rb_pump
vhold hold 0 dc {vtarget}
rhold hold vout 1k

.tran 0.1n 12u 0 5n

* dead times of the regulation phases
.meas tran dr1 trig v(p1r) val='vdd/2' fall=1 targ v(p2r) val='vdd/2' rise=1
.meas tran dr2 trig v(p2r) val='vdd/2' fall=1 targ v(p1r) val='vdd/2' rise=1
.meas tran dr3 trig v(p1r) val='vdd/2' fall=2 targ v(p2r) val='vdd/2' rise=2
.meas tran dr4 trig v(p2r) val='vdd/2' fall=2 targ v(p1r) val='vdd/2' rise=2
.meas tran dr5 trig v(p1r) val='vdd/2' fall=3 targ v(p2r) val='vdd/2' rise=3
.meas tran dr6 trig v(p2r) val='vdd/2' fall=3 targ v(p1r) val='vdd/2' rise=3
.meas tran dr7 trig v(p1r) val='vdd/2' fall=4 targ v(p2r) val='vdd/2' rise=4
.meas tran dr8 trig v(p2r) val='vdd/2' fall=4 targ v(p1r) val='vdd/2' rise=4

* dead times of the boost phases
.meas tran db1 trig v(p1b) val='vdd/2' fall=1 targ v(p2b) val='vdd/2' rise=1
.meas tran db2 trig v(p2b) val='vdd/2' fall=1 targ v(p1b) val='vdd/2' rise=1
.meas tran db3 trig v(p1b) val='vdd/2' fall=2 targ v(p2b) val='vdd/2' rise=2
.meas tran db4 trig v(p2b) val='vdd/2' fall=2 targ v(p1b) val='vdd/2' rise=2
.meas tran db5 trig v(p1b) val='vdd/2' fall=3 targ v(p2b) val='vdd/2' rise=3
.meas tran db6 trig v(p2b) val='vdd/2' fall=3 targ v(p1b) val='vdd/2' rise=3

* complete phase pulses
.meas tran wr1 trig v(p2r) val='vdd/2' rise=1 targ v(p2r) val='vdd/2' fall=1
.meas tran wr2 trig v(p2r) val='vdd/2' rise=2 targ v(p2r) val='vdd/2' fall=2
.meas tran wr3 trig v(p2r) val='vdd/2' rise=3 targ v(p2r) val='vdd/2' fall=3
.meas tran wr4 trig v(p2r) val='vdd/2' rise=4 targ v(p2r) val='vdd/2' fall=4
.meas tran wr5 trig v(p1r) val='vdd/2' rise=1 targ v(p1r) val='vdd/2' fall=2
.meas tran wr6 trig v(p1r) val='vdd/2' rise=2 targ v(p1r) val='vdd/2' fall=3
.meas tran wr7 trig v(p1r) val='vdd/2' rise=3 targ v(p1r) val='vdd/2' fall=4
.meas tran wb1 trig v(p2b) val='vdd/2' rise=1 targ v(p2b) val='vdd/2' fall=1
.meas tran wb2 trig v(p2b) val='vdd/2' rise=2 targ v(p2b) val='vdd/2' fall=2
.meas tran wb3 trig v(p2b) val='vdd/2' rise=3 targ v(p2b) val='vdd/2' fall=3
.meas tran wb4 trig v(p1b) val='vdd/2' rise=1 targ v(p1b) val='vdd/2' fall=2
.meas tran wb5 trig v(p1b) val='vdd/2' rise=2 targ v(p1b) val='vdd/2' fall=3

* time with both phases of a pair low
.meas tran lowr integ par('(v(p1r) < vdd/2 && v(p2r) < vdd/2) ? 1 : 0') from=0.3u to=12u
.meas tran lowb integ par('(v(p1b) < vdd/2 && v(p2b) < vdd/2) ? 1 : 0') from=0.3u to=12u

* phases supply over ten whole periods
.meas tran iph avg i(vphase) from=1u to=11u

* figures
.meas tran dead_min_ns param='1e9 * min(min(min(min(dr1, dr2), min(dr3, dr4)), min(min(dr5, dr6), min(dr7, dr8))), min(min(db1, db2), min(min(db3, db4), min(db5, db6))))'
.meas tran dead_max_ns param='1e9 * max(max(max(max(dr1, dr2), max(dr3, dr4)), max(max(dr5, dr6), max(dr7, dr8))), max(max(db1, db2), max(max(db3, db4), max(db5, db6))))'
.meas tran runt_ns param='1e9 * min(min(min(min(wr1, wr2), min(wr3, wr4)), min(min(wr5, wr6), wr7)), min(min(min(wb1, wb2), wb3), min(wb4, wb5)))'
.meas tran frozen param='(lowr > 400n || lowb > 300n) ? 1 : 0'
.meas tran iphases_na param='-iph * 1e9'
.meas tran qtoggle_fc param='-iph * 10u / 14 * 1e15'
.end
