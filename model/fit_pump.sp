ronboost model fit, pump charge per edge

* The bench sets target_fit from the replica fit before this deck runs.
.param vlow = {target_fit - 0.06}
.param vtop = {target_fit + 0.06}

* supplies for the phases and the pump, ramped as in the whole circuit
vphase vdd_phase_src 0 pwl(0 0 2u {vdd})
rphase vdd_phase_src vdd_phase 1
vpump vdd_pump_src 0 pwl(0 0 2u {vdd})
rpump vdd_pump_src vdd_pump 1

* slice toggles through 1 kOhm, 5 ns after each rising clock edge
* Both slices start up from 3.5 to 9.5 us while vout is carried up. The regulation slice then
* moves alone at vlow, the target and vtop, three edges a level, the boost slice alone at vtop
* and vlow, and neither from 25 us. The first edge of each level is not measured.
vtoggle_r sr_src 0 pwl(0 0 3.505u 0 3.507u {vdd} 4.505u {vdd} 4.507u 0 5.505u 0 5.507u {vdd}
+ 6.505u {vdd} 6.507u 0 7.505u 0 7.507u {vdd} 8.505u {vdd} 8.507u 0 9.505u 0 9.507u {vdd}
+ 10.505u {vdd} 10.507u 0 11.505u 0 11.507u {vdd} 12.505u {vdd} 12.507u 0 13.505u 0 13.507u {vdd}
+ 14.505u {vdd} 14.507u 0 15.505u 0 15.507u {vdd} 16.505u {vdd} 16.507u 0 17.505u 0 17.507u {vdd}
+ 18.505u {vdd} 18.507u 0)
rtoggle_r sr_src sr 1k
vtoggle_b sb_src 0 pwl(0 0 3.505u 0 3.507u {vdd} 4.505u {vdd} 4.507u 0 5.505u 0 5.507u {vdd}
+ 6.505u {vdd} 6.507u 0 7.505u 0 7.507u {vdd} 8.505u {vdd} 8.507u 0 9.505u 0 9.507u {vdd}
+ 19.505u {vdd} 19.507u 0 20.505u 0 20.507u {vdd} 21.505u {vdd} 21.507u 0 22.505u 0 22.507u {vdd}
+ 23.505u {vdd} 23.507u 0 24.505u 0 24.507u {vdd})
rtoggle_b sb_src sb 1k

* phases, pump and reservoir
xphases sr sb p1r p2r s1r s2r p1b p2b s1b s2b vdd_phase 0 rb_phases
xpump p1r p2r s1r s2r p1b p2b s1b s2b vdd_pump vout 0 rb_pump
xreservoir vout 0 rb_reservoir

* vout held by the bench, at most 15 uA, so it moves at 0.45 V/us or less
* A faster step locks the capacitor-coupled switch drivers. From 28 us vout falls at 10 mV/us, as
* the load lets it fall between edges, so that the pump's share of the output capacitance shows.
vhold hold 0 pwl(0 0 1.5u 0 9.5u {vlow} 13.1u {vlow} 13.3u {target_fit} 16.1u {target_fit}
+ 16.3u {vtop} 22.1u {vtop} 22.3u {vlow} 28u {vlow} 31u {vlow - 0.03})
bhold vout hold i='max(-15u, min(15u, (v(vout) - v(hold)) / 100))'

* Run 0.2 us past the last window, so that its end is no end of the run for the measures.
.tran 5n 31.2u 0 10n

* charge into vout and from vdd over two edges a level
.meas tran q_reg_low integ i(vhold) from=11u to=13u
.meas tran q_reg_mid integ i(vhold) from=14u to=16u
.meas tran q_reg_top integ i(vhold) from=17u to=19u
.meas tran q_boost_top integ i(vhold) from=20u to=22u
.meas tran q_boost_low integ i(vhold) from=23u to=25u
.meas tran s_reg_low integ i(vpump) from=11u to=13u
.meas tran s_reg_mid integ i(vpump) from=14u to=16u
.meas tran s_reg_top integ i(vpump) from=17u to=19u
.meas tran s_boost_top integ i(vpump) from=20u to=22u
.meas tran s_boost_low integ i(vpump) from=23u to=25u
.meas tran p_reg_low integ i(vphase) from=11u to=13u
.meas tran p_reg_mid integ i(vphase) from=14u to=16u
.meas tran p_reg_top integ i(vphase) from=17u to=19u
.meas tran p_boost_top integ i(vphase) from=20u to=22u
.meas tran p_boost_low integ i(vphase) from=23u to=25u
.meas tran v_low avg v(vout) from=11u to=13u
.meas tran v_mid avg v(vout) from=14u to=16u
.meas tran v_top avg v(vout) from=17u to=19u
.meas tran v_boost_top avg v(vout) from=20u to=22u
.meas tran v_boost_low avg v(vout) from=23u to=25u

* idle currents with both slices held, with vout steady and falling
.meas tran i_vout_idle avg i(vhold) from=25.5u to=27.5u
.meas tran i_pump_idle avg i(vpump) from=25.5u to=27.5u
.meas tran i_phases_idle avg i(vphase) from=25.5u to=27.5u
.meas tran i_vout_fall avg i(vhold) from=29u to=31u
.meas tran i_pump_fall avg i(vpump) from=29u to=31u
.meas tran i_phases_fall avg i(vphase) from=29u to=31u
.meas tran v_fall_from find v(vout) at=29u
.meas tran v_fall_to find v(vout) at=31u

.control
run
rusage
quit
.endc
.end
