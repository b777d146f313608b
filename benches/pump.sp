ronboost pump bench

.include ../circuits/rb_phases.spice
.include ../circuits/rb_pump.spice
.include ../circuits/rb_reservoir.spice

* corner targets from the replica bench, picked by the supply
.param vtarget = '(vdd < 1.14) ? 2.83 : ((vdd > 1.26) ? 2.56 : 2.70)'
.param vlow = 'vtarget - 0.075'
.param vtop = 'vtarget + 0.075'

* supplies, split to measure each block
* The phases and the pump ramp up from 0 V in 2 us, as in the whole circuit, so the first
* start-up edges begin from the state that the ramp leaves.
vlogic vdd_logic 0 dc {vdd}
vphase vdd_phase_src 0 pwl(0 0 2u {vdd})
rphase vdd_phase_src vdd_phase 1
vpump vdd_pump_src 0 pwl(0 0 2u {vdd})
rpump vdd_pump_src vdd_pump 1

* clock and slice resets through 1 kOhm
* Both slices start up from 3 to 10 us and carry vout to the target until 17 us. Then
* regulation alone, boost alone, both and neither follow.
* Each clock edge is stacked from eight sources, as in the whole-circuit benches, so that ngspice
* never steps into an edge from a point just short of it (note on clock-edge stops).
vclk0 clk_step0 0 pulse(0 {vdd/8} 500n 0.25n 0.25n 499.75n 1u)
vclk1 clk_step1 clk_step0 pulse(0 {vdd/8} 500.25n 0.25n 0.25n 499.75n 1u)
vclk2 clk_step2 clk_step1 pulse(0 {vdd/8} 500.5n 0.25n 0.25n 499.75n 1u)
vclk3 clk_step3 clk_step2 pulse(0 {vdd/8} 500.75n 0.25n 0.25n 499.75n 1u)
vclk4 clk_step4 clk_step3 pulse(0 {vdd/8} 501n 0.25n 0.25n 499.75n 1u)
vclk5 clk_step5 clk_step4 pulse(0 {vdd/8} 501.25n 0.25n 0.25n 499.75n 1u)
vclk6 clk_step6 clk_step5 pulse(0 {vdd/8} 501.5n 0.25n 0.25n 499.75n 1u)
vclk7 clk_src clk_step6 pulse(0 {vdd/8} 501.75n 0.25n 0.25n 499.75n 1u)
rclk clk_src clk 1k
vrstr rstr_src 0 pwl(0 0 3u 0 3.002u {vdd} 32u {vdd} 32.002u 0 42u 0 42.002u {vdd} 47u {vdd} 47.002u 0)
rrstr rstr_src rstr 1k
vrstb rstb_src 0 pwl(0 0 3u 0 3.002u {vdd} 17u {vdd} 17.002u 0 32u 0 32.002u {vdd} 47u {vdd} 47.002u 0)
rrstb rstb_src rstb 1k

* toggles
xtogr sr srn clk srn rstr vdd_logic 0 sg13g2_dfrbp_1
xtogb sb sbn clk sbn rstb vdd_logic 0 sg13g2_dfrbp_1

* phases and pump
xphases sr sb p1r p2r s1r s2r p1b p2b s1b s2b vdd_phase 0 rb_phases
xpump p1r p2r s1r s2r p1b p2b s1b s2b vdd_pump vout 0 rb_pump

* reservoir and 200 nA load during start-up
xreservoir vout 0 rb_reservoir
vhold_on hold_on 0 pwl(0 0 10u 0 10.1u 1)
bload vout 0 i='200n * (1 - v(hold_on)) * min(1, max(0, v(vout)) / 0.1)'

* output held by the bench from 10 us, 5 us a level from 17 us
* The hold is limited to 10 uA, so vout climbs at about 0.3 V/us. A faster step locks the
* capacitor-coupled switch drivers (note on the comparator clock shifter lock-up).
vhold hold 0 pwl(0 {vtarget} 22u {vtarget} 22.1u {vtop} 27u {vtop} 27.1u {vlow} 32u {vlow} 32.1u {vtarget}
+ 37u {vtarget} 37.1u {vtop} 47u {vtop} 47.1u {vtarget})
bhold vout hold i='v(hold_on) * max(-10u, min(10u, (v(vout) - v(hold)) / 100))'

.save v(vout) v(vdd_pump) i(vhold) i(vpump) i(vphase) v(sr) v(sb) v(p1r) v(p2r) v(s1r) v(s2r)
.save v(xpump.midb)
.save v(xpump.kr1) v(xpump.kr2) v(xpump.kb1) v(xpump.kb2) v(xpump.midr) v(xpump.midb)
.save v(xpump.tr1a) v(xpump.tr1b) v(xpump.tr2a) v(xpump.tr2b) v(xpump.tb1a) v(xpump.tb1b) v(xpump.tb2a) v(xpump.tb2b)
.save v(xpump.mr1a) v(xpump.mr1b) v(xpump.mr2a) v(xpump.mr2b) v(xpump.mb1a) v(xpump.mb1b) v(xpump.mb2a) v(xpump.mb2b)
.save v(xpump.gr1a) v(xpump.gr1b) v(xpump.gr2a) v(xpump.gr2b) v(xpump.gb1a) v(xpump.gb1b) v(xpump.gb2a) v(xpump.gb2b)
.save @n.xpump.xmr1n1.nsg13_hv_nmos[isb] @n.xpump.xmr1n1.nsg13_hv_nmos[idb] @n.xpump.xmr1n2.nsg13_hv_nmos[isb] @n.xpump.xmr1n2.nsg13_hv_nmos[idb]
.save @n.xpump.xmr2n1.nsg13_hv_nmos[isb] @n.xpump.xmr2n1.nsg13_hv_nmos[idb] @n.xpump.xmr2n2.nsg13_hv_nmos[isb] @n.xpump.xmr2n2.nsg13_hv_nmos[idb]
.save @n.xpump.xmb1n1.nsg13_hv_nmos[isb] @n.xpump.xmb1n1.nsg13_hv_nmos[idb] @n.xpump.xmb1n2.nsg13_hv_nmos[isb] @n.xpump.xmb1n2.nsg13_hv_nmos[idb]
.save @n.xpump.xmb2n1.nsg13_hv_nmos[isb] @n.xpump.xmb2n1.nsg13_hv_nmos[idb] @n.xpump.xmb2n2.nsg13_hv_nmos[isb] @n.xpump.xmb2n2.nsg13_hv_nmos[idb]
.save @n.xpump.xmr1ca.nsg13_hv_pmos[isb] @n.xpump.xmr1ca.nsg13_hv_pmos[idb] @n.xpump.xmr1cb.nsg13_hv_pmos[isb] @n.xpump.xmr1cb.nsg13_hv_pmos[idb]
.save @n.xpump.xmr1ga.nsg13_hv_pmos[isb] @n.xpump.xmr1ga.nsg13_hv_pmos[idb] @n.xpump.xmr1gb.nsg13_hv_pmos[isb] @n.xpump.xmr1gb.nsg13_hv_pmos[idb]
.save @n.xpump.xmr2ca.nsg13_hv_pmos[isb] @n.xpump.xmr2ca.nsg13_hv_pmos[idb] @n.xpump.xmr2cb.nsg13_hv_pmos[isb] @n.xpump.xmr2cb.nsg13_hv_pmos[idb]
.save @n.xpump.xmr2ga.nsg13_hv_pmos[isb] @n.xpump.xmr2ga.nsg13_hv_pmos[idb] @n.xpump.xmr2gb.nsg13_hv_pmos[isb] @n.xpump.xmr2gb.nsg13_hv_pmos[idb]
.save @n.xpump.xmb1ca.nsg13_hv_pmos[isb] @n.xpump.xmb1ca.nsg13_hv_pmos[idb] @n.xpump.xmb1cb.nsg13_hv_pmos[isb] @n.xpump.xmb1cb.nsg13_hv_pmos[idb]
.save @n.xpump.xmb1ga.nsg13_hv_pmos[isb] @n.xpump.xmb1ga.nsg13_hv_pmos[idb] @n.xpump.xmb1gb.nsg13_hv_pmos[isb] @n.xpump.xmb1gb.nsg13_hv_pmos[idb]
.save @n.xpump.xmb2ca.nsg13_hv_pmos[isb] @n.xpump.xmb2ca.nsg13_hv_pmos[idb] @n.xpump.xmb2cb.nsg13_hv_pmos[isb] @n.xpump.xmb2cb.nsg13_hv_pmos[idb]
.save @n.xpump.xmb2ga.nsg13_hv_pmos[isb] @n.xpump.xmb2ga.nsg13_hv_pmos[idb] @n.xpump.xmb2gb.nsg13_hv_pmos[isb] @n.xpump.xmb2gb.nsg13_hv_pmos[idb]
.save @n.xpump.xmkr1a.nsg13_hv_pmos[isb] @n.xpump.xmkr1a.nsg13_hv_pmos[idb] @n.xpump.xmkr1b.nsg13_hv_pmos[isb] @n.xpump.xmkr1b.nsg13_hv_pmos[idb]
.save @n.xpump.xmkr2a.nsg13_hv_pmos[isb] @n.xpump.xmkr2a.nsg13_hv_pmos[idb] @n.xpump.xmkr2b.nsg13_hv_pmos[isb] @n.xpump.xmkr2b.nsg13_hv_pmos[idb]
.save @n.xpump.xmkb1a.nsg13_hv_pmos[isb] @n.xpump.xmkb1a.nsg13_hv_pmos[idb] @n.xpump.xmkb1b.nsg13_hv_pmos[isb] @n.xpump.xmkb1b.nsg13_hv_pmos[idb]
.save @n.xpump.xmkb2a.nsg13_hv_pmos[isb] @n.xpump.xmkb2a.nsg13_hv_pmos[idb] @n.xpump.xmkb2b.nsg13_hv_pmos[isb] @n.xpump.xmkb2b.nsg13_hv_pmos[idb]

.tran 1n 52u 0 20n

* charge per edge over the last 3 periods of a level
.meas tran qr_mid integ i(vhold) from=19u to=22u
.meas tran qr_top integ i(vhold) from=24u to=27u
.meas tran qr_low integ i(vhold) from=29u to=32u
.meas tran qb_mid integ i(vhold) from=34u to=37u
.meas tran qb_top integ i(vhold) from=39u to=42u
.meas tran qboth_top integ i(vhold) from=44u to=47u
.meas tran q_reg_pc param='qr_mid / 3 * 1e12'
.meas tran q_reg_top_pc param='qr_top / 3 * 1e12'
.meas tran q_reg_low_pc param='qr_low / 3 * 1e12'
.meas tran q_boost_pc param='qb_mid / 3 * 1e12'
.meas tran q_boost_top_pc param='qb_top / 3 * 1e12'
.meas tran i_reg_ua param='qr_mid / 3u * 1e6'
.meas tran i_both_ua param='qboth_top / 3u * 1e6'

* supply charge per edge and pump efficiency
.meas tran qs_reg integ i(vpump) from=19u to=22u
.meas tran qs_boost integ i(vpump) from=34u to=37u
.meas tran qs_both integ i(vpump) from=44u to=47u
.meas tran qvdd_reg_pc param='-qs_reg / 3 * 1e12'
.meas tran qvdd_boost_pc param='-qs_boost / 3 * 1e12'
.meas tran qvdd_both_pc param='-qs_both / 3 * 1e12'
.meas tran ratio_reg param='-qs_reg / qr_mid'
.meas tran vout_reg avg v(vout) from=19u to=22u
.meas tran vdd_reg avg v(vdd_pump) from=19u to=22u
.meas tran pump_eff_pct param='-100 * vout_reg * qr_mid / (vdd_reg * qs_reg)'

* pump and phases supply with both slices held
.meas tran ip_idle avg i(vpump) from=49u to=52u
.meas tran iph_idle avg i(vphase) from=49u to=52u
.meas tran i_idle_pump_na param='-ip_idle * 1e9'
.meas tran i_idle_phases_na param='-iph_idle * 1e9'

* start-up climb
.meas tran vout_startup find v(vout) at=10u

.control
* Save the terminal voltages of every sg13_hv device in the pump for the stress check
set stress_nmos = ( xmdr1n xmdr2n xmdr3n xmdr4n xmgr1n xmgr2n xmr1n1 xmr1n2 xmr2n1 xmr2n2 xmdb1n xmdb2n xmdb3n xmdb4n xmgb1n xmgb2n xmb1n1 xmb1n2 xmb2n1 xmb2n2 )
set stress_pmos = ( xmdr1p xmdr2p xmdr3p xmdr4p xmgr1p xmgr2p xmr1ca xmr1ga xmr1cb xmr1gb xmhr1a xmhr1b xmkr1a xmkr1b xmr2ca xmr2ga xmr2cb xmr2gb xmhr2a xmhr2b xmkr2a xmkr2b xmdb1p xmdb2p xmdb3p xmdb4p xmgb1p xmgb2p xmb1ca xmb1ga xmb1cb xmb1gb xmhb1a xmhb1b xmkb1a xmkb1b xmb2ca xmb2ga xmb2cb xmb2gb xmhb2a xmhb2b xmkb2a xmkb2b )
foreach device $stress_nmos
  save @n.xpump.{$device}.nsg13_hv_nmos[vds] @n.xpump.{$device}.nsg13_hv_nmos[vgs] @n.xpump.{$device}.nsg13_hv_nmos[vsb]
end
foreach device $stress_pmos
  save @n.xpump.{$device}.nsg13_hv_pmos[vds] @n.xpump.{$device}.nsg13_hv_pmos[vgs] @n.xpump.{$device}.nsg13_hv_pmos[vsb]
end
run

* Find each switch junction's forward bias, the largest in each slice at each instant
* An nmos junction forward-biases below its isolated p-well, a pmos junction above its n-well.
let zero = v(vout) * 0
let fwd_reg = zero - 10
foreach node tr1a tr1b
  let forward = v(vdd_pump) - v(xpump.$node)
  let fwd_reg = (fwd_reg + forward + abs(fwd_reg - forward)) / 2
end
foreach node tr2a tr2b
  let forward = v(xpump.midr) - v(xpump.$node)
  let fwd_reg = (fwd_reg + forward + abs(fwd_reg - forward)) / 2
end
foreach node tr1a tr1b mr1a mr1b gr1a gr1b
  let forward = v(xpump.$node) - v(xpump.midr)
  let fwd_reg = (fwd_reg + forward + abs(fwd_reg - forward)) / 2
end
foreach node tr2a tr2b mr2a mr2b gr2a gr2b
  let forward = v(xpump.$node) - v(vout)
  let fwd_reg = (fwd_reg + forward + abs(fwd_reg - forward)) / 2
end
let fwd_boost = zero - 10
foreach node tb1a tb1b
  let forward = v(vdd_pump) - v(xpump.$node)
  let fwd_boost = (fwd_boost + forward + abs(fwd_boost - forward)) / 2
end
foreach node tb2a tb2b
  let forward = v(xpump.midb) - v(xpump.$node)
  let fwd_boost = (fwd_boost + forward + abs(fwd_boost - forward)) / 2
end
foreach node tb1a tb1b mb1a mb1b gb1a gb1b
  let forward = v(xpump.$node) - v(xpump.midb)
  let fwd_boost = (fwd_boost + forward + abs(fwd_boost - forward)) / 2
end
foreach node tb2a tb2b mb2a mb2b gb2a gb2b
  let forward = v(xpump.$node) - v(vout)
  let fwd_boost = (fwd_boost + forward + abs(fwd_boost - forward)) / 2
end
let fwd = (fwd_reg + fwd_boost + abs(fwd_reg - fwd_boost)) / 2

* Sum the junction currents of every switch into its well
let well = zero
foreach device xmr1n1 xmr1n2 xmr2n1 xmr2n2 xmb1n1 xmb1n2 xmb2n1 xmb2n2
  let well = well + abs(@n.xpump.{$device}.nsg13_hv_nmos[isb]) + abs(@n.xpump.{$device}.nsg13_hv_nmos[idb])
end
foreach device xmr1ca xmr1cb xmr1ga xmr1gb xmr2ca xmr2cb xmr2ga xmr2gb xmkr1a xmkr1b xmkr2a xmkr2b
  let well = well + abs(@n.xpump.{$device}.nsg13_hv_pmos[isb]) + abs(@n.xpump.{$device}.nsg13_hv_pmos[idb])
end
foreach device xmb1ca xmb1cb xmb1ga xmb1gb xmb2ca xmb2cb xmb2ga xmb2gb xmkb1a xmkb1b xmkb2a xmkb2b
  let well = well + abs(@n.xpump.{$device}.nsg13_hv_pmos[isb]) + abs(@n.xpump.{$device}.nsg13_hv_pmos[idb])
end

* Take both over the first start-up edges, the regulation edges of each slice alone and full strength
* The edges from 10 to 18 us, while the bench carries vout to the target, belong to no window.
meas tran fwd_start max fwd from=3.2u to=10u
meas tran fwd_reg_alone max fwd_reg from=18.2u to=32u
meas tran fwd_boost_alone max fwd_boost from=32.2u to=42u
meas tran fwd_full max fwd from=42.2u to=47u
meas tran well_start integ well from=3.2u to=10u
meas tran well_regulation integ well from=18.2u to=42u
meas tran well_both integ well from=42.2u to=47u
let junction_fwd_start_v = fwd_start
let junction_fwd_reg_v = (fwd_reg_alone + fwd_boost_alone + abs(fwd_reg_alone - fwd_boost_alone)) / 2
let junction_fwd_full_v = fwd_full
let junction_fwd_v = (junction_fwd_start_v + junction_fwd_full_v + abs(junction_fwd_start_v - junction_fwd_full_v)) / 2
let junction_fwd_v = (junction_fwd_v + junction_fwd_reg_v + abs(junction_fwd_v - junction_fwd_reg_v)) / 2
let well_charge_start_pc = well_start * 1e12
let well_charge_reg_pc = well_regulation * 1e12
let well_charge_full_pc = well_both * 1e12
let well_charge_pc = well_charge_start_pc + well_charge_reg_pc + well_charge_full_pc
echo "junction_fwd_start_v = $&junction_fwd_start_v"
echo "junction_fwd_reg_v = $&junction_fwd_reg_v"
echo "junction_fwd_full_v = $&junction_fwd_full_v"
echo "junction_fwd_v = $&junction_fwd_v"
echo "well_charge_start_pc = $&well_charge_start_pc"
echo "well_charge_reg_pc = $&well_charge_reg_pc"
echo "well_charge_full_pc = $&well_charge_full_pc"
echo "well_charge_pc = $&well_charge_pc"
* Find each isolated p-well's forward bias into its nBuLay, from the stage rails
* Each stage's p-well sits on its lower rail and shares its nBuLay and n-well ring with the
* stage's pmos on the upper rail (proc stage of layout/rb_pump.tcl), a junction that the
* schematic lacks. The kit's isolbox placed there stopped ngspice at every corner, so the bias
* is taken from the rails (note on start-up junctions). The supply ramp is a window of its own.
let pwell_fwd = max(max(v(vdd_pump) - v(xpump.midr), v(xpump.midr) - v(vout)), max(v(vdd_pump) - v(xpump.midb), v(xpump.midb) - v(vout)))
meas tran pwell_ramp max pwell_fwd from=0.1u to=3.2u
meas tran pwell_start max pwell_fwd from=3.2u to=10u
meas tran pwell_after max pwell_fwd from=10u to=52u
let pwell_fwd_ramp_v = pwell_ramp
let pwell_fwd_start_v = pwell_start
let pwell_fwd_after_v = pwell_after
echo "pwell_fwd_ramp_v = $&pwell_fwd_ramp_v"
echo "pwell_fwd_start_v = $&pwell_fwd_start_v"
echo "pwell_fwd_after_v = $&pwell_fwd_after_v"
* Find the largest voltage between any two terminals of any sg13_hv device in the pump
* The model reports vds, vgs and vsb, and the other three pairs follow from them.
let stress_v = 0
foreach device $stress_nmos
  let vds = @n.xpump.{$device}.nsg13_hv_nmos[vds]
  let vgs = @n.xpump.{$device}.nsg13_hv_nmos[vgs]
  let vsb = @n.xpump.{$device}.nsg13_hv_nmos[vsb]
  let pairs = max(max(max(abs(vds), abs(vgs)), max(abs(vsb), abs(vgs - vds))), max(abs(vgs + vsb), abs(vds + vsb)))
  let stress_v = max(stress_v, vecmax(pairs))
end
foreach device $stress_pmos
  let vds = @n.xpump.{$device}.nsg13_hv_pmos[vds]
  let vgs = @n.xpump.{$device}.nsg13_hv_pmos[vgs]
  let vsb = @n.xpump.{$device}.nsg13_hv_pmos[vsb]
  let pairs = max(max(max(abs(vds), abs(vgs)), max(abs(vsb), abs(vgs - vds))), max(abs(vgs + vsb), abs(vds + vsb)))
  let stress_v = max(stress_v, vecmax(pairs))
end
echo "stress_v = $&stress_v"
rusage time
quit
.endc
.end
