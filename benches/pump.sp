ronboost pump bench

.include ../circuits/rb_phases.spice
.include ../circuits/rb_pump.spice

* corner targets from the replica bench, picked by the supply
.param vtarget = '(vdd < 1.14) ? 2.83 : ((vdd > 1.26) ? 2.56 : 2.70)'
.param vlow = 'vtarget - 0.075'
.param vtop = 'vtarget + 0.075'

* supplies, split to measure each block
vlogic vdd_logic 0 dc {vdd}
vphase vdd_phase_src 0 dc {vdd}
rphase vdd_phase_src vdd_phase 1
vpump vdd_pump_src 0 dc {vdd}
rpump vdd_pump_src vdd_pump 1

* clock and slice resets through 1 kOhm, regulation alone, boost alone, both, neither
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 1k
vrstr rstr_src 0 pwl(0 0 0.2u 0 0.202u {vdd} 15u {vdd} 15.002u 0 25u 0 25.002u {vdd} 30u {vdd} 30.002u 0)
rrstr rstr_src rstr 1k
vrstb rstb_src 0 pwl(0 0 15u 0 15.002u {vdd} 30u {vdd} 30.002u 0)
rrstb rstb_src rstb 1k

* toggles
xtogr sr srn clk srn rstr vdd_logic 0 sg13g2_dfrbp_1
xtogb sb sbn clk sbn rstb vdd_logic 0 sg13g2_dfrbp_1

* phases and pump
xphases sr sb p1r p2r p1b p2b vdd_phase 0 rb_phases
xpump p1r p2r p1b p2b vdd_pump vout 0 rb_pump

* output held by the bench, 5 us a level
vhold hold 0 pwl(0 {vtarget} 5u {vtarget} 5.1u {vtop} 10u {vtop} 10.1u {vlow} 15u {vlow} 15.1u {vtarget}
+ 20u {vtarget} 20.1u {vtop} 30u {vtop} 30.1u {vtarget})
rhold hold vout 100

* start the slices near their held state to help the operating point
.nodeset v(xpump.midr)={(vdd + vtarget) / 2} v(xpump.tr1a)={(vdd + vtarget) / 2} v(xpump.tr1b)={vdd}
.nodeset v(xpump.tr2a)={vtarget} v(xpump.tr2b)={(vdd + vtarget) / 2}
.nodeset v(xpump.midb)={(vdd + vtarget) / 2} v(xpump.tb1a)={(vdd + vtarget) / 2} v(xpump.tb1b)={vdd}
.nodeset v(xpump.tb2a)={vtarget} v(xpump.tb2b)={(vdd + vtarget) / 2}
.nodeset v(p1r)={vdd} v(p2r)=0 v(p1b)={vdd} v(p2b)=0

.tran 1n 35u 0 20n

* charge per edge over the last 3 periods of a level
.meas tran qr_mid integ i(vhold) from=2u to=5u
.meas tran qr_top integ i(vhold) from=7u to=10u
.meas tran qr_low integ i(vhold) from=12u to=15u
.meas tran qb_mid integ i(vhold) from=17u to=20u
.meas tran qb_top integ i(vhold) from=22u to=25u
.meas tran qboth_top integ i(vhold) from=27u to=30u
.meas tran q_reg_pc param='qr_mid / 3 * 1e12'
.meas tran q_reg_top_pc param='qr_top / 3 * 1e12'
.meas tran q_reg_low_pc param='qr_low / 3 * 1e12'
.meas tran q_boost_pc param='qb_mid / 3 * 1e12'
.meas tran q_boost_top_pc param='qb_top / 3 * 1e12'
.meas tran i_reg_ua param='qr_mid / 3u * 1e6'
.meas tran i_both_ua param='qboth_top / 3u * 1e6'

* supply charge per edge and pump efficiency
.meas tran qs_reg integ i(vpump) from=2u to=5u
.meas tran qs_boost integ i(vpump) from=17u to=20u
.meas tran qs_both integ i(vpump) from=27u to=30u
.meas tran qvdd_reg_pc param='-qs_reg / 3 * 1e12'
.meas tran qvdd_boost_pc param='-qs_boost / 3 * 1e12'
.meas tran qvdd_both_pc param='-qs_both / 3 * 1e12'
.meas tran ratio_reg param='-qs_reg / qr_mid'
.meas tran vout_reg avg v(vout) from=2u to=5u
.meas tran vdd_reg avg v(vdd_pump) from=2u to=5u
.meas tran pump_eff_pct param='-100 * vout_reg * qr_mid / (vdd_reg * qs_reg)'

* pump and phases supply with both slices held
.meas tran ip_idle avg i(vpump) from=32u to=35u
.meas tran iph_idle avg i(vphase) from=32u to=35u
.meas tran i_idle_pump_na param='-ip_idle * 1e9'
.meas tran i_idle_phases_na param='-iph_idle * 1e9'

* terminal pairs of the regulation slice
.meas tran s01 max par('abs(v(xpump.tr1a) - v(xpump.tr1b))') from=1u to=35u
.meas tran s02 max par('abs(v(xpump.tr1a) - v(vdd_pump))') from=1u to=35u
.meas tran s03 max par('abs(v(xpump.tr1b) - v(vdd_pump))') from=1u to=35u
.meas tran s04 max par('abs(v(xpump.tr1a) - v(xpump.midr))') from=1u to=35u
.meas tran s05 max par('abs(v(xpump.tr1b) - v(xpump.midr))') from=1u to=35u
.meas tran s06 max par('abs(v(xpump.midr) - v(vdd_pump))') from=1u to=35u
.meas tran s07 max par('abs(v(xpump.tr2a) - v(xpump.tr2b))') from=1u to=35u
.meas tran s08 max par('abs(v(xpump.tr2a) - v(xpump.midr))') from=1u to=35u
.meas tran s09 max par('abs(v(xpump.tr2b) - v(xpump.midr))') from=1u to=35u
.meas tran s10 max par('abs(v(xpump.tr2a) - v(vout))') from=1u to=35u
.meas tran s11 max par('abs(v(xpump.tr2b) - v(vout))') from=1u to=35u
.meas tran s12 max par('abs(v(vout) - v(xpump.midr))') from=1u to=35u
.meas tran s13 max par('max(abs(v(xpump.kr1) - v(vdd_pump)), abs(v(xpump.kr1)))') from=1u to=35u
.meas tran s14 max par('max(abs(v(xpump.kr2) - v(vdd_pump)), abs(v(xpump.kr2)))') from=1u to=35u

* terminal pairs of the boost slice
.meas tran s21 max par('abs(v(xpump.tb1a) - v(xpump.tb1b))') from=1u to=35u
.meas tran s22 max par('abs(v(xpump.tb1a) - v(vdd_pump))') from=1u to=35u
.meas tran s23 max par('abs(v(xpump.tb1b) - v(vdd_pump))') from=1u to=35u
.meas tran s24 max par('abs(v(xpump.tb1a) - v(xpump.midb))') from=1u to=35u
.meas tran s25 max par('abs(v(xpump.tb1b) - v(xpump.midb))') from=1u to=35u
.meas tran s26 max par('abs(v(xpump.midb) - v(vdd_pump))') from=1u to=35u
.meas tran s27 max par('abs(v(xpump.tb2a) - v(xpump.tb2b))') from=1u to=35u
.meas tran s28 max par('abs(v(xpump.tb2a) - v(xpump.midb))') from=1u to=35u
.meas tran s29 max par('abs(v(xpump.tb2b) - v(xpump.midb))') from=1u to=35u
.meas tran s30 max par('abs(v(xpump.tb2a) - v(vout))') from=1u to=35u
.meas tran s31 max par('abs(v(xpump.tb2b) - v(vout))') from=1u to=35u
.meas tran s32 max par('abs(v(vout) - v(xpump.midb))') from=1u to=35u
.meas tran s33 max par('max(abs(v(xpump.kb1) - v(vdd_pump)), abs(v(xpump.kb1)))') from=1u to=35u
.meas tran s34 max par('max(abs(v(xpump.kb2) - v(vdd_pump)), abs(v(xpump.kb2)))') from=1u to=35u

.meas tran stress_reg param='max(max(max(max(s01, s02), max(s03, s04)), max(max(s05, s06), max(s07, s08))), max(max(max(s09, s10), max(s11, s12)), max(s13, s14)))'
.meas tran stress_boost param='max(max(max(max(s21, s22), max(s23, s24)), max(max(s25, s26), max(s27, s28))), max(max(max(s29, s30), max(s31, s32)), max(s33, s34)))'
.meas tran stress_v param='max(stress_reg, stress_boost)'
.end
