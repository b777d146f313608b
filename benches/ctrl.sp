ronboost controller bench

.include ../build/rb_ctrl.spice
.include $ROOT/build/rb_ctrl_transistors.spice

* supplies
vsupply vdd 0 dc {vdd}
vload vdd_load 0 dc {vdd}

* clock and reset through 1 kOhm
vclock clk_source 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)
rclock clk_source clk 1k
vreset rst_source 0 pwl(0 0 2.3u 0 2.302u {vdd})
rreset rst_source rst_n 1k

* comparator stand-in
* Decisions change 50 ns after each falling edge. Edge k (at k us) registers:
* 1-2 reset, 3-8 start-up, 9 rdy with a stale low dec, 10-14 high, 15 low (arms),
* 16-20 and 22 high while arming, 23 pgood rises, 24-28 high, 29 low,
* 30-49 one high in five (30, 35, 40, 45), 50-53 rdy low.
vdecision dec_source 0 pwl(
+ 0 0 2.55u 0 2.552u {vdd} 3.55u {vdd} 3.552u 0 4.55u 0 4.552u {vdd}
+ 7.55u {vdd} 7.552u 0 9.55u 0 9.552u {vdd} 14.55u {vdd} 14.552u 0 15.55u 0 15.552u {vdd}
+ 20.55u {vdd} 20.552u 0 21.55u 0 21.552u {vdd} 22.55u {vdd} 22.552u 0 23.55u 0 23.552u {vdd}
+ 28.55u {vdd} 28.552u 0 29.55u 0 29.552u {vdd} 30.55u {vdd} 30.552u 0 34.55u 0 34.552u {vdd}
+ 35.55u {vdd} 35.552u 0 39.55u 0 39.552u {vdd} 40.55u {vdd} 40.552u 0 44.55u 0 44.552u {vdd}
+ 45.55u {vdd} 45.552u 0)
rdecision dec_source dec 1k
vready rdy_source 0 pwl(0 0 8.55u 0 8.552u {vdd} 49.55u {vdd} 49.552u 0)
rready rdy_source rdy 1k

* input wires
xwire_clk clk 0 cparasitic c=10f
xwire_rst_n rst_n 0 cparasitic c=5f
xwire_dec dec 0 cparasitic c=5f
xwire_rdy rdy 0 cparasitic c=5f

* controller under test
xctrl clk rst_n dec rdy sr sb pgood vdd 0 rb_ctrl

* loads: rb_phases inputs and the pgood wire
* The stand-in inverters run from their own supply, so vsupply carries the controller alone.
xload_sr sr_bar sr vdd_load 0 sg13g2_inv_1
xload_sb sb_bar sb vdd_load 0 sg13g2_inv_1
xload_pgood pgood 0 cparasitic c=10f

.save v(vdd) v(clk) v(dec) v(sr) v(sb) v(pgood) v(xctrl.gated_clock) i(vsupply)
* Keep the step at 10 ns or less. With 20 ns the slow corner stopped at 40 us with a timestep too small.
.tran 10n 53.6u 0 10n

* mean current over 20 regulation periods with 4 high decisions
.meas tran supply_mean avg i(vsupply) from=29.9u to=49.9u
.meas tran ctrl_vdd_na param='-supply_mean * 1e9'

* idle current, and the charge of each high decision with its clear
* The idle window starts 40 ns after the falling edge that ends the clear at edge 36, because
* the flip-flops draw about 0.1 pC on that edge.
.meas tran idle_mean avg i(vsupply) from=36.54u to=39.54u
.meas tran ctrl_idle_na param='-idle_mean * 1e9'
.meas tran ctrl_high_fc param='(idle_mean - supply_mean) * 20e-6 / 4 * 1e15'

* clock to sr at edge 10
.meas tran sr_delay trig v(clk) val={vdd/2} rise=1 td=9.9u targ v(sr) val={vdd/2} cross=1 td=9.9u
.meas tran sr_clk_to_q_ns param='sr_delay * 1e9'

.meas tran ctrl_transistors param='rb_ctrl_transistors'

.control
echo "ctrl: running 53.6 us"
run

* Sample every output and the gated clock 250 ns after each rising edge, and dec 100 ns before it
linearize v(vdd) v(dec) v(sr) v(sb) v(pgood) v(xctrl.gated_clock)
let half = mean(v(vdd)) / 2
let periods = 54
let sr_state = vector(periods)
let sb_state = vector(periods)
let pgood_state = vector(periods)
let dec_state = vector(periods)
let gate_open = vector(periods)
let k = 0
while k < periods
  let after = (k + 0.25) * 100
  let sr_state[k] = v(sr)[after] gt half
  let sb_state[k] = v(sb)[after] gt half
  let pgood_state[k] = v(pgood)[after] gt half
  let gate_open[k] = v(xctrl.gated_clock)[after] gt half
  if k > 0
    let dec_state[k] = v(dec)[(k - 0.1) * 100] gt half
  end
  let k = k + 1
end

* Count slice edges per edge window
define total(x) mean(x) * length(x)
let sr_edge = vector(periods) * 0
let sb_edge = vector(periods) * 0
let k = 1
while k < periods
  let sr_edge[k] = abs(sr_state[k] - sr_state[k - 1])
  let sb_edge[k] = abs(sb_state[k] - sb_state[k - 1])
  let k = k + 1
end
let reset_edges = total(sr_edge[1,2]) + total(sb_edge[1,2])
let startup_sr_edges = total(sr_edge[3,8])
let startup_sb_edges = total(sb_edge[3,8])
let handover_sr_edges = total(sr_edge[9,15])
let handover_sb_edges = total(sb_edge[9,15])
let arming_sr_edges = total(sr_edge[16,23])
let arming_sb_edges = total(sb_edge[16,23])
let full_sb_edges = total(sb_edge[24,29])
let regulation_dec_high = total(dec_state[30,49])
let regulation_sr_per_dec_high = total(sr_edge[30,49]) / regulation_dec_high
let regulation_sb_edges = total(sb_edge[30,49])
let regulation_gate_open = total(gate_open[30,49])
let rdy_low_sr_edges = total(sr_edge[50,53])
let rdy_low_sb_edges = total(sb_edge[50,53])

* Find the pgood edges
let pgood_rise_edge = 0
let pgood_fall_edge = 0
let k = 1
while k < periods
  if pgood_state[k] > pgood_state[k - 1]
    if pgood_rise_edge = 0
      let pgood_rise_edge = k
    end
  end
  if pgood_state[k] < pgood_state[k - 1]
    if pgood_fall_edge = 0
      let pgood_fall_edge = k
    end
  end
  let k = k + 1
end

echo "reset_edges = $&reset_edges"
echo "startup_sr_edges = $&startup_sr_edges"
echo "startup_sb_edges = $&startup_sb_edges"
echo "handover_sr_edges = $&handover_sr_edges"
echo "handover_sb_edges = $&handover_sb_edges"
echo "arming_sr_edges = $&arming_sr_edges"
echo "arming_sb_edges = $&arming_sb_edges"
echo "pgood_rise_edge = $&pgood_rise_edge"
echo "full_sb_edges = $&full_sb_edges"
echo "regulation_sr_per_dec_high = $&regulation_sr_per_dec_high"
echo "regulation_sb_edges = $&regulation_sb_edges"
echo "regulation_gate_open = $&regulation_gate_open"
echo "pgood_fall_edge = $&pgood_fall_edge"
echo "rdy_low_sr_edges = $&rdy_low_sr_edges"
echo "rdy_low_sb_edges = $&rdy_low_sb_edges"
rusage time
* Quit here, because batch mode would otherwise run the transient a second time.
quit
.endc

.end
