ronboost pump frozen slice bench

.include ../circuits/rb_phases.spice
.include ../circuits/rb_pump.spice
.include ../circuits/rb_reservoir.spice

* corner targets from the replica bench, picked by the supply
.param vtarget = '(vdd < 1.14) ? 2.83 : ((vdd > 1.26) ? 2.56 : 2.70)'
.param vmid = '(vdd + vtarget) / 2'

* supplies ramped from 0 V in 2 us
* An operating point with the supplies up fails at slow, even for the toggles and phases alone.
vlogic vdd_logic 0 pwl(0 0 2u {vdd})
vphase vdd_phase_src 0 pwl(0 0 2u {vdd})
rphase vdd_phase_src vdd_phase 1
vpump vdd_pump_src 0 pwl(0 0 2u {vdd})
rpump vdd_pump_src vdd_pump 1

* one clock edge at 3.5 us through 1 kOhm, with the boost slice released from reset at 3.2 us
* The regulation slice stays in reset.
vclk clk_src 0 pulse(0 {vdd} 3.5u 2n 2n 1u 10u)
rclk clk_src clk 1k
vrstb rstb_src 0 pwl(0 0 3.2u 0 3.202u {vdd})
rrstb rstb_src rstb 1k
vrstr rstr_src 0 dc 0
rrstr rstr_src rstr 1k

* toggles
xtogr sr srn clk srn rstr vdd_logic 0 sg13g2_dfrbp_1
xtogb sb sbn clk sbn rstb vdd_logic 0 sg13g2_dfrbp_1

* phases and pump
xphases sr sb p1r p2r s1r s2r p1b p2b s1b s2b vdd_phase 0 rb_phases
xpump p1r p2r s1r s2r p1b p2b s1b s2b vdd_pump vout 0 rb_pump

* isolated p-wells of the drawn core, as in the pump bench
vwr1 vdd_pump wellr1 dc 0
xisor1 wellr1 xpump.midr 0 isolbox w=10.67u l=16.87u aw=17.46p pw=17.84u
vwr2 xpump.midr wellr2 dc 0
xisor2 wellr2 vout 0 isolbox w=10.67u l=16.87u aw=17.46p pw=17.84u
vwb1 vdd_pump wellb1 dc 0
xisob1 wellb1 xpump.midb 0 isolbox w=10.67u l=20.12u aw=21.97p pw=19.34u
vwb2 xpump.midb wellb2 dc 0
xisob2 wellb2 vout 0 isolbox w=10.67u l=20.12u aw=21.97p pw=19.34u

* reservoir, held at the target as in the pump bench
xreservoir vout 0 rb_reservoir
vhold hold 0 pwl(0 0 2u {vtarget})
bhold vout hold i='max(-10u, min(10u, (v(vout) - v(hold)) / 100))'
bset_vout vout 0 i='v(preset) * (v(vout) - {vtarget} * v(ramp)) / 1k'

* frozen state: every switch gate leaked up to its upper rail
* A slice frozen for milliseconds holds its gates only on the 96 and 150 fF coupling caps, which
* leak toward the upper rail. The bench sets that state through 1 kOhm, scaled with the supply
* ramp, and lets go from 3 to 3.1 us. Each top plate starts on the rail that its last phase
* left it on.
vramp ramp 0 pwl(0 0 2u 1)
vpreset preset 0 pwl(0 1 3u 1 3.1u 0)
bset_gb1a xpump.gb1a 0 i='v(preset) * (v(xpump.gb1a) - {vmid} * v(ramp)) / 1k'
bset_gb1b xpump.gb1b 0 i='v(preset) * (v(xpump.gb1b) - {vmid} * v(ramp)) / 1k'
bset_gb2a xpump.gb2a 0 i='v(preset) * (v(xpump.gb2a) - {vtarget} * v(ramp)) / 1k'
bset_gb2b xpump.gb2b 0 i='v(preset) * (v(xpump.gb2b) - {vtarget} * v(ramp)) / 1k'
bset_gr1a xpump.gr1a 0 i='v(preset) * (v(xpump.gr1a) - {vmid} * v(ramp)) / 1k'
bset_gr1b xpump.gr1b 0 i='v(preset) * (v(xpump.gr1b) - {vmid} * v(ramp)) / 1k'
bset_gr2a xpump.gr2a 0 i='v(preset) * (v(xpump.gr2a) - {vtarget} * v(ramp)) / 1k'
bset_gr2b xpump.gr2b 0 i='v(preset) * (v(xpump.gr2b) - {vtarget} * v(ramp)) / 1k'
bset_mb1a xpump.mb1a 0 i='v(preset) * (v(xpump.mb1a) - {vmid} * v(ramp)) / 1k'
bset_mb1b xpump.mb1b 0 i='v(preset) * (v(xpump.mb1b) - {vmid} * v(ramp)) / 1k'
bset_mb2a xpump.mb2a 0 i='v(preset) * (v(xpump.mb2a) - {vtarget} * v(ramp)) / 1k'
bset_mb2b xpump.mb2b 0 i='v(preset) * (v(xpump.mb2b) - {vtarget} * v(ramp)) / 1k'
bset_mr1a xpump.mr1a 0 i='v(preset) * (v(xpump.mr1a) - {vmid} * v(ramp)) / 1k'
bset_mr1b xpump.mr1b 0 i='v(preset) * (v(xpump.mr1b) - {vmid} * v(ramp)) / 1k'
bset_mr2a xpump.mr2a 0 i='v(preset) * (v(xpump.mr2a) - {vtarget} * v(ramp)) / 1k'
bset_mr2b xpump.mr2b 0 i='v(preset) * (v(xpump.mr2b) - {vtarget} * v(ramp)) / 1k'
bset_tb1a xpump.tb1a 0 i='v(preset) * (v(xpump.tb1a) - {vmid} * v(ramp)) / 1k'
bset_tb1b xpump.tb1b 0 i='v(preset) * (v(xpump.tb1b) - {vdd} * v(ramp)) / 1k'
bset_tb2a xpump.tb2a 0 i='v(preset) * (v(xpump.tb2a) - {vtarget} * v(ramp)) / 1k'
bset_tb2b xpump.tb2b 0 i='v(preset) * (v(xpump.tb2b) - {vmid} * v(ramp)) / 1k'
bset_tr1a xpump.tr1a 0 i='v(preset) * (v(xpump.tr1a) - {vmid} * v(ramp)) / 1k'
bset_tr1b xpump.tr1b 0 i='v(preset) * (v(xpump.tr1b) - {vdd} * v(ramp)) / 1k'
bset_tr2a xpump.tr2a 0 i='v(preset) * (v(xpump.tr2a) - {vtarget} * v(ramp)) / 1k'
bset_tr2b xpump.tr2b 0 i='v(preset) * (v(xpump.tr2b) - {vmid} * v(ramp)) / 1k'
bset_midb xpump.midb 0 i='v(preset) * (v(xpump.midb) - {vmid} * v(ramp)) / 1k'
bset_midr xpump.midr 0 i='v(preset) * (v(xpump.midr) - {vmid} * v(ramp)) / 1k'

.save v(vout) v(vdd_pump) v(sb) v(p1b) v(p2b) v(s1b) v(s2b) v(xpump.midb)
.save v(xpump.tb1a) v(xpump.tb1b) v(xpump.tb2a) v(xpump.tb2b) v(xpump.mb1a) v(xpump.mb1b) v(xpump.mb2a) v(xpump.mb2b)
.save v(xpump.gb1a) v(xpump.gb1b) v(xpump.gb2a) v(xpump.gb2b)
.save i(vwb1) i(vwb2)
.save @n.xpump.xmb1n1.nsg13_hv_nmos[isb] @n.xpump.xmb1n1.nsg13_hv_nmos[idb] @n.xpump.xmb1n2.nsg13_hv_nmos[isb] @n.xpump.xmb1n2.nsg13_hv_nmos[idb]
.save @n.xpump.xmb2n1.nsg13_hv_nmos[isb] @n.xpump.xmb2n1.nsg13_hv_nmos[idb] @n.xpump.xmb2n2.nsg13_hv_nmos[isb] @n.xpump.xmb2n2.nsg13_hv_nmos[idb]
.save @n.xpump.xmb1ca.nsg13_hv_pmos[isb] @n.xpump.xmb1ca.nsg13_hv_pmos[idb] @n.xpump.xmb1cb.nsg13_hv_pmos[isb] @n.xpump.xmb1cb.nsg13_hv_pmos[idb]
.save @n.xpump.xmb1ga.nsg13_hv_pmos[isb] @n.xpump.xmb1ga.nsg13_hv_pmos[idb] @n.xpump.xmb1gb.nsg13_hv_pmos[isb] @n.xpump.xmb1gb.nsg13_hv_pmos[idb]
.save @n.xpump.xmb2ca.nsg13_hv_pmos[isb] @n.xpump.xmb2ca.nsg13_hv_pmos[idb] @n.xpump.xmb2cb.nsg13_hv_pmos[isb] @n.xpump.xmb2cb.nsg13_hv_pmos[idb]
.save @n.xpump.xmb2ga.nsg13_hv_pmos[isb] @n.xpump.xmb2ga.nsg13_hv_pmos[idb] @n.xpump.xmb2gb.nsg13_hv_pmos[isb] @n.xpump.xmb2gb.nsg13_hv_pmos[idb]
.save @n.xpump.xmkb1a.nsg13_hv_pmos[isb] @n.xpump.xmkb1a.nsg13_hv_pmos[idb] @n.xpump.xmkb1b.nsg13_hv_pmos[isb] @n.xpump.xmkb1b.nsg13_hv_pmos[idb]
.save @n.xpump.xmkb2a.nsg13_hv_pmos[isb] @n.xpump.xmkb2a.nsg13_hv_pmos[idb] @n.xpump.xmkb2b.nsg13_hv_pmos[isb] @n.xpump.xmkb2b.nsg13_hv_pmos[idb]

.tran 1n 5u 0 5n

* state before the edge
.meas tran frozen_midb_v find v(xpump.midb) at=3.4u
.meas tran frozen_gate_v find v(xpump.gb2a) at=3.4u

.control
run

* Find the boost slice's largest switch junction forward bias, as in the pump bench
let zero = v(vout) * 0
let fwd = zero - 10
foreach node tb1a tb1b
  let forward = v(vdd_pump) - v(xpump.$node)
  let fwd = (fwd + forward + abs(fwd - forward)) / 2
end
foreach node tb2a tb2b
  let forward = v(xpump.midb) - v(xpump.$node)
  let fwd = (fwd + forward + abs(fwd - forward)) / 2
end
foreach node tb1a tb1b mb1a mb1b gb1a gb1b
  let forward = v(xpump.$node) - v(xpump.midb)
  let fwd = (fwd + forward + abs(fwd - forward)) / 2
end
foreach node tb2a tb2b mb2a mb2b gb2a gb2b
  let forward = v(xpump.$node) - v(vout)
  let fwd = (fwd + forward + abs(fwd - forward)) / 2
end

* Sum the junction currents of the boost switches into their wells
let well = zero
foreach device xmb1n1 xmb1n2 xmb2n1 xmb2n2
  let well = well + abs(@n.xpump.{$device}.nsg13_hv_nmos[isb]) + abs(@n.xpump.{$device}.nsg13_hv_nmos[idb])
end
foreach device xmb1ca xmb1cb xmb1ga xmb1gb xmb2ca xmb2cb xmb2ga xmb2gb xmkb1a xmkb1b xmkb2a xmkb2b
  let well = well + abs(@n.xpump.{$device}.nsg13_hv_pmos[isb]) + abs(@n.xpump.{$device}.nsg13_hv_pmos[idb])
end

* Find the boost p-wells' forward bias into their nBuLay
let iso_fwd = max(v(vdd_pump) - v(xpump.midb), v(xpump.midb) - v(vout))
let iso_current = i(vwb1) + i(vwb2)

* Take each before the edge, once the bench has let go, and over the edge
meas tran fwd_before max fwd from=3.15u to=3.4u
meas tran fwd_edge max fwd from=3.4u to=5u
meas tran well_edge integ well from=3.4u to=5u
meas tran iso_edge max iso_fwd from=3.4u to=5u
meas tran iso_q_edge integ iso_current from=3.4u to=5u
let frozen_fwd_before_v = fwd_before
let frozen_junction_fwd_v = fwd_edge
let frozen_well_charge_pc = well_edge * 1e12
let frozen_isolbox_fwd_v = iso_edge
let frozen_isolbox_charge_pc = iso_q_edge * 1e12
echo "frozen_fwd_before_v = $&frozen_fwd_before_v"
echo "frozen_junction_fwd_v = $&frozen_junction_fwd_v"
echo "frozen_well_charge_pc = $&frozen_well_charge_pc"
echo "frozen_isolbox_fwd_v = $&frozen_isolbox_fwd_v"
echo "frozen_isolbox_charge_pc = $&frozen_isolbox_charge_pc"
rusage time
quit
.endc
.end
