Block benches at the crossings
==============================

The corners of the sign-off run pair each process with its own supply, temperature and passive
corner. The ranges also allow three crossings of them, so each block's shortest bench is run
once at each crossing, outside CI, before the corners count as closed. The typical case runs
beside them as a reference.

.. list-table::
   :header-rows: 1

   * - Case
     - Process
     - vdd
     - Temperature
     - Passives
   * - typ
     - tt
     - 1.2 V
     - 27 C
     - typ
   * - slow_cold_bcs
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - fast_hot_1v08
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - fast_cold_1v32
     - ff
     - 1.32 V
     - 0 C
     - bcs
   * - fast_hot_1v08_own_target
     - ff
     - 1.08 V
     - 70 C
     - bcs

``make crossings`` runs ``signoff run crossings/crossings.toml``. The configuration lists the
cases as corners, with vrst at 1.8 V, and each check as a row with its limit and the cases that
it covers. Every block is simulated from its schematic, so the pump bench can probe its devices.
The configuration lies outside ``signoff/``, so CI does not run it.

The pump and phases benches hold vout at a level that they pick from the supply, the slow target
(2.83 V) at 1.08 V and the fast one (2.56 V) at 1.32 V. At fast_hot_1v08 they therefore hold
2.83 V, above the fast process's own target (the replica's ``target_v``), which is the harder
case for the headroom rows and the easier one for the charge per edge. The case
fast_hot_1v08_own_target runs the pump bench once more with vout held at that case's replica
target of 2.563 V, and only the pump rows are judged there. At fast_cold_1v32 the benches hold
2.56 V, below the target of a cold fast process, which is the harder case for the charge per
edge.

The rows follow the plan's budgets and limits.

.. list-table::
   :header-rows: 1

   * - Rows
     - Budget or limit
   * - ``target_high``, ``target_low``
     - the slow headroom rests on a target of at most 3.0 V, and the band's lower edge stays
       above rdy's 2.45 V ceiling
   * - ``vfb_settling``, ``rdy_ceiling``, ``rdy_margin``, ``rdy_early``
     - vfb within 5 mV at each decision, rdy at no more than 2.45 V and above the lowest Vout
       that decides correctly, rdy low while vout ramps
   * - ``comparator_offset``, ``comparator_delay``
     - offset and kickback of the regulation budget (25 mV), dec settled within 500 ns
   * - ``charge_per_edge``
     - at most 1.2 pC an edge from the regulation slice (40 mV on 29.7 pF)
   * - ``headroom_reg``, ``headroom_both``
     - at 1.08 V, the regulation slice alone at least 0.37 uA at the held vout and both slices
       at least 0.7 uA at the top of the band
   * - ``junction_regulation``, ``junction_full``, ``junction_startup``
     - no switch junction forward-biased by more than 0.3 V
   * - ``comparator_stress``, ``pump_stress``
     - no terminal pair of an sg13_hv device above 3.3 V
   * - ``dead_time``, ``runt``, ``frozen``
     - non-overlapping switch phases, every phase complete, no slice held in the dead time
   * - ``ctrl_current_typ``, ``ctrl_current_fast``
     - controller budget, 100 nA at typical and 330 nA at fast
   * - ``ctrl_*`` counts
     - each edge count of the controller's scripted sequence as at the three sign-off corners

Rows marked as stretch carry no limit and are printed only. The runs are in
``build/crossings`` (``CROSSINGS_OUT``), one folder a bench and case.

Results
-------

The tables below are signoff's ``spec/table.md`` and ``spec/values.csv`` from ``make crossings``
on commit b68ca87, as they were written. signoff's verdict was ``SIGNOFF OPEN crossings (not signed off): 1 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults``. This section is
written by ``make crossings``.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Replica target, on which the slow headroom rests (at most 3.0 V) | at most 3 | 2.8256 | V | slow_cold_bcs | 2.5625 | 2.8256 | met on the schematic |
   | Replica target, whose band's lower edge stays above rdy's 2.45 V ceiling | at least 2.525 | 2.5625 | V | fast_hot_1v08 | 2.5625 | 2.8256 | met on the schematic |
   | Replica gate-source voltage at the target | no limit | 902.21 | mV | typ | 762.54 | 1025.6 | measured on the schematic (stretch) |
   | Current drawn from vout by the follower at the target | no limit | -2.9734e-08 | A | typ | -2.9991e-08 | -2.9559e-08 | measured on the schematic (stretch) |
   | vfb off its settled value at each decision | at most 5 | 0.44837 | mV | fast_hot_1v08 | 0.18222 | 0.44837 | met on the schematic |
   | Vout at which rdy rises | at most 2.45 | 2.1202 | V | fast_cold_1v32 | 1.8013 | 2.1202 | met on the schematic |
   | rdy's threshold above the lowest Vout that decides correctly | at least 0 | 0.75274 | V | fast_hot_1v08 | 0.75274 | 1.0716 | met on the schematic |
   | rdy while vout ramps up, below half of 1.08 V | at most 0.54 | 2.8752e-05 | V | fast_hot_1v08 | 1.8063e-05 | 2.8752e-05 | met on the schematic |
   | Offset, within the offset and kickback allowance of the regulation budget | at least -25, at most 25 | 4.4283 | mV | fast_cold_1v32 | 2.6389 | 4.4283 | met on the schematic |
   | dec settled before the rising edge that registers it | at most 500 | 21.69 | ns | slow_cold_bcs | 13.079 | 21.69 | met on the schematic |
   | Largest terminal-pair voltage of an sg13_hv device | at most 3.3 | 2.8826 | V | slow_cold_bcs | 2.6911 | 2.8826 | met on the schematic |
   | Lowest Vout above which every decision is correct (an upper bound) | no limit | 1.0486 | V | typ | 1.0486 | 1.0486 | measured on the schematic (stretch) |
   | Comparator current from vout | no limit | 42.658 | nA | typ | 40.853 | 42.658 | measured on the schematic (stretch) |
   | Comparator current from vdd | no limit | 13.852 | nA | typ | 11.075 | 15.582 | measured on the schematic (stretch) |
   | Regulation slice charge per edge at the held vout (40 mV on 29.7 pF) | at most 1.2 | 1.1605 | pC | fast_cold_1v32 | 0.3 | 1.1605 | met on the schematic |
   | Regulation slice alone at the held vout | at least 0.37 | 0.3 | uA | fast_hot_1v08 | 0.3 | 0.53797 | missed on the schematic |
   | Both slices at the top of the band | at least 0.7 | 0.58291 | uA | fast_hot_1v08 | 0.58291 | 1.1762 | missed on the schematic |
   | Largest switch junction forward bias, each slice alone in regulation | at most 0.3 | 0.16864 | V | fast_cold_1v32 | 0.12714 | 0.16864 | met on the schematic |
   | Largest switch junction forward bias at full strength | at most 0.3 | 0.10982 | V | fast_cold_1v32 | 0.035903 | 0.10982 | met on the schematic |
   | Largest switch junction forward bias over the first start-up edges | at most 0.3 | 0.96613 | V | fast_cold_1v32 | 0.7836 | 0.96613 | missed on the schematic |
   | Largest terminal-pair voltage of an sg13_hv device | at most 3.3 | 1.9773 | V | fast_cold_1v32 | 1.6309 | 1.9773 | met on the schematic |
   | Boost slice charge per edge at the held vout | no limit | 1.2299 | pC | typ | 0.45141 | 1.74 | measured on the schematic (stretch) |
   | Supply charge over output charge, regulation slice | no limit | 3.0932 |  | typ | 3.0567 | 3.3875 | measured on the schematic (stretch) |
   | Pump efficiency, regulation slice | no limit | 72.744 | % | typ | 63.45 | 79.888 | measured on the schematic (stretch) |
   | Shortest dead time between switch phases (non-overlapping) | at least 0 | 1.7206 | ns | fast_cold_1v32 | 1.7206 | 3.9512 | met on the schematic |
   | Shortest switch phase, a clock period less its dead times | at least 900 | 996.04 | ns | slow_cold_bcs | 996.04 | 998.27 | met on the schematic |
   | A slice held in the dead time (1) or not (0) | at least 0, at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
   | Longest dead time between switch phases | no limit | 2.7199 | ns | typ | 1.7257 | 3.9589 | measured on the schematic (stretch) |
   | Phase generator current from vdd | no limit | 78.075 | nA | typ | 59.433 | 103.65 | measured on the schematic (stretch) |
   | Controller current over the scripted sequence, typical budget | at most 100 | 177.39 | nA | typ | 177.39 | 177.39 | missed on the schematic |
   | Controller current over the scripted sequence, fast budget | at most 330 | 345.06 | nA | fast_hot_1v08 | 253.78 | 345.06 | missed on the schematic |
   | Controller current over the scripted sequence | no limit | 138.06 | nA | slow_cold_bcs | 138.06 | 138.06 | measured on the schematic (stretch) |
   | reset edges of the scripted sequence | at least 0, at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
   | startup sr edges of the scripted sequence | at least 6, at most 6 | 6 |  | typ | 6 | 6 | met on the schematic |
   | startup sb edges of the scripted sequence | at least 6, at most 6 | 6 |  | typ | 6 | 6 | met on the schematic |
   | handover sr edges of the scripted sequence | at least 5, at most 5 | 5 |  | typ | 5 | 5 | met on the schematic |
   | handover sb edges of the scripted sequence | at least 2, at most 2 | 2 |  | typ | 2 | 2 | met on the schematic |
   | arming sr edges of the scripted sequence | at least 6, at most 6 | 6 |  | typ | 6 | 6 | met on the schematic |
   | arming sb edges of the scripted sequence | at least 0, at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
   | pgood rise edge of the scripted sequence | at least 23, at most 23 | 23 |  | typ | 23 | 23 | met on the schematic |
   | full sb edges of the scripted sequence | at least 2, at most 2 | 2 |  | typ | 2 | 2 | met on the schematic |
   | regulation sr per dec high of the scripted sequence | at least 1, at most 1 | 1 |  | typ | 1 | 1 | met on the schematic |
   | regulation sb edges of the scripted sequence | at least 0, at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
   | regulation gate open of the scripted sequence | at least 8, at most 8 | 8 |  | typ | 8 | 8 | met on the schematic |
   | pgood fall edge of the scripted sequence | at least 50, at most 50 | 50 |  | typ | 50 | 50 | met on the schematic |
   | rdy low sr edges of the scripted sequence | at least 4, at most 4 | 4 |  | typ | 4 | 4 | met on the schematic |
   | rdy low sb edges of the scripted sequence | at least 4, at most 4 | 4 |  | typ | 4 | 4 | met on the schematic |

Figures of each case
--------------------

::

   row,where,value,unit,netlist
   target_high,typ,2.702205,V,schematic
   target_high,slow_cold_bcs,2.825583,V,schematic
   target_high,fast_hot_1v08,2.562536,V,schematic
   target_high,fast_cold_1v32,2.636206,V,schematic
   target_low,typ,2.702205,V,schematic
   target_low,slow_cold_bcs,2.825583,V,schematic
   target_low,fast_hot_1v08,2.562536,V,schematic
   target_low,fast_cold_1v32,2.636206,V,schematic
   replica_vgs,typ,902.205,mV,schematic
   replica_vgs,slow_cold_bcs,1025.58,mV,schematic
   replica_vgs,fast_hot_1v08,762.536,mV,schematic
   replica_vgs,fast_cold_1v32,836.206,mV,schematic
   replica_current,typ,-2.973361e-08,A,schematic
   replica_current,slow_cold_bcs,-2.95593e-08,A,schematic
   replica_current,fast_hot_1v08,-2.994311e-08,A,schematic
   replica_current,fast_cold_1v32,-2.99914e-08,A,schematic
   vfb_settling,typ,0.363704,mV,schematic
   vfb_settling,slow_cold_bcs,0.202836,mV,schematic
   vfb_settling,fast_hot_1v08,0.448368,mV,schematic
   vfb_settling,fast_cold_1v32,0.182219,mV,schematic
   rdy_ceiling,typ,2.040312,V,schematic
   rdy_ceiling,slow_cold_bcs,2.040521,V,schematic
   rdy_ceiling,fast_hot_1v08,1.801302,V,schematic
   rdy_ceiling,fast_cold_1v32,2.120194,V,schematic
   rdy_margin,typ,0.991754,V,schematic
   rdy_margin,slow_cold_bcs,0.991963,V,schematic
   rdy_margin,fast_hot_1v08,0.752744,V,schematic
   rdy_margin,fast_cold_1v32,1.07164,V,schematic
   rdy_early,typ,1.936038e-05,V,schematic
   rdy_early,slow_cold_bcs,1.806261e-05,V,schematic
   rdy_early,fast_hot_1v08,2.875193e-05,V,schematic
   rdy_early,fast_cold_1v32,2.683632e-05,V,schematic
   comparator_offset,typ,3.72114,mV,schematic
   comparator_offset,slow_cold_bcs,2.63893,mV,schematic
   comparator_offset,fast_hot_1v08,2.90243,mV,schematic
   comparator_offset,fast_cold_1v32,4.42831,mV,schematic
   comparator_delay,typ,14.8971,ns,schematic
   comparator_delay,slow_cold_bcs,21.6899,ns,schematic
   comparator_delay,fast_hot_1v08,17.314,ns,schematic
   comparator_delay,fast_cold_1v32,13.0795,ns,schematic
   comparator_stress,typ,2.806093,V,schematic
   comparator_stress,slow_cold_bcs,2.882627,V,schematic
   comparator_stress,fast_hot_1v08,2.691089,V,schematic
   comparator_stress,fast_cold_1v32,2.822887,V,schematic
   lowest_deciding_vout,typ,1.048558,V,schematic
   lowest_deciding_vout,slow_cold_bcs,1.048558,V,schematic
   lowest_deciding_vout,fast_hot_1v08,1.048558,V,schematic
   lowest_deciding_vout,fast_cold_1v32,1.048558,V,schematic
   comparator_vout_current,typ,42.6579,nA,schematic
   comparator_vout_current,slow_cold_bcs,42.0423,nA,schematic
   comparator_vout_current,fast_hot_1v08,41.3356,nA,schematic
   comparator_vout_current,fast_cold_1v32,40.8533,nA,schematic
   comparator_vdd_current,typ,13.8522,nA,schematic
   comparator_vdd_current,slow_cold_bcs,11.0749,nA,schematic
   comparator_vdd_current,fast_hot_1v08,12.5216,nA,schematic
   comparator_vdd_current,fast_cold_1v32,15.5823,nA,schematic
   charge_per_edge,typ,0.819829,pC,schematic
   charge_per_edge,slow_cold_bcs,0.314442,pC,schematic
   charge_per_edge,fast_hot_1v08,0.299995,pC,schematic
   charge_per_edge,fast_cold_1v32,1.1605,pC,schematic
   charge_per_edge,fast_hot_1v08_own_target,0.537966,pC,schematic
   headroom_reg,slow_cold_bcs,0.314442,uA,schematic
   headroom_reg,fast_hot_1v08,0.299995,uA,schematic
   headroom_reg,fast_hot_1v08_own_target,0.537966,uA,schematic
   headroom_both,slow_cold_bcs,0.620489,uA,schematic
   headroom_both,fast_hot_1v08,0.582909,uA,schematic
   headroom_both,fast_hot_1v08_own_target,1.17621,uA,schematic
   junction_regulation,typ,0.12714,V,schematic
   junction_regulation,slow_cold_bcs,0.134232,V,schematic
   junction_regulation,fast_hot_1v08,0.13611,V,schematic
   junction_regulation,fast_cold_1v32,0.16864,V,schematic
   junction_regulation,fast_hot_1v08_own_target,0.135397,V,schematic
   junction_full,typ,0.0636944,V,schematic
   junction_full,slow_cold_bcs,0.035903,V,schematic
   junction_full,fast_hot_1v08,0.0405092,V,schematic
   junction_full,fast_cold_1v32,0.109817,V,schematic
   junction_full,fast_hot_1v08_own_target,0.0481961,V,schematic
   junction_startup,typ,0.900042,V,schematic
   junction_startup,slow_cold_bcs,0.854463,V,schematic
   junction_startup,fast_hot_1v08,0.783596,V,schematic
   junction_startup,fast_cold_1v32,0.966131,V,schematic
   junction_startup,fast_hot_1v08_own_target,0.783596,V,schematic
   pump_stress,typ,1.83685,V,schematic
   pump_stress,slow_cold_bcs,1.65113,V,schematic
   pump_stress,fast_hot_1v08,1.63087,V,schematic
   pump_stress,fast_cold_1v32,1.97728,V,schematic
   pump_stress,fast_hot_1v08_own_target,1.63087,V,schematic
   boost_charge,typ,1.22987,pC,schematic
   boost_charge,slow_cold_bcs,0.471658,pC,schematic
   boost_charge,fast_hot_1v08,0.451412,pC,schematic
   boost_charge,fast_cold_1v32,1.73995,pC,schematic
   boost_charge,fast_hot_1v08_own_target,0.807572,pC,schematic
   supply_ratio,typ,3.09315,,schematic
   supply_ratio,slow_cold_bcs,3.28009,,schematic
   supply_ratio,fast_hot_1v08,3.3875,,schematic
   supply_ratio,fast_cold_1v32,3.05673,,schematic
   supply_ratio,fast_hot_1v08_own_target,3.17135,,schematic
   pump_efficiency,typ,72.7437,%,schematic
   pump_efficiency,slow_cold_bcs,79.8882,%,schematic
   pump_efficiency,fast_hot_1v08,77.3551,%,schematic
   pump_efficiency,fast_cold_1v32,63.4498,%,schematic
   pump_efficiency,fast_hot_1v08_own_target,74.8325,%,schematic
   dead_time,typ,2.71296,ns,schematic
   dead_time,slow_cold_bcs,3.95122,ns,schematic
   dead_time,fast_hot_1v08,2.72611,ns,schematic
   dead_time,fast_cold_1v32,1.72055,ns,schematic
   runt,typ,997.274,ns,schematic
   runt,slow_cold_bcs,996.04,ns,schematic
   runt,fast_hot_1v08,997.268,ns,schematic
   runt,fast_cold_1v32,998.269,ns,schematic
   frozen,typ,0.0,,schematic
   frozen,slow_cold_bcs,0.0,,schematic
   frozen,fast_hot_1v08,0.0,,schematic
   frozen,fast_cold_1v32,0.0,,schematic
   dead_time_longest,typ,2.71993,ns,schematic
   dead_time_longest,slow_cold_bcs,3.95892,ns,schematic
   dead_time_longest,fast_hot_1v08,2.72965,ns,schematic
   dead_time_longest,fast_cold_1v32,1.72569,ns,schematic
   phases_current,typ,78.0749,nA,schematic
   phases_current,slow_cold_bcs,59.4333,nA,schematic
   phases_current,fast_hot_1v08,98.5803,nA,schematic
   phases_current,fast_cold_1v32,103.65,nA,schematic
   ctrl_current_typ,typ,177.39,nA,schematic
   ctrl_current_fast,fast_hot_1v08,345.057,nA,schematic
   ctrl_current_fast,fast_cold_1v32,253.781,nA,schematic
   ctrl_current_slow,slow_cold_bcs,138.061,nA,schematic
   ctrl_reset_edges,typ,0.0,,schematic
   ctrl_reset_edges,slow_cold_bcs,0.0,,schematic
   ctrl_reset_edges,fast_hot_1v08,0.0,,schematic
   ctrl_reset_edges,fast_cold_1v32,0.0,,schematic
   ctrl_startup_sr_edges,typ,6.0,,schematic
   ctrl_startup_sr_edges,slow_cold_bcs,6.0,,schematic
   ctrl_startup_sr_edges,fast_hot_1v08,6.0,,schematic
   ctrl_startup_sr_edges,fast_cold_1v32,6.0,,schematic
   ctrl_startup_sb_edges,typ,6.0,,schematic
   ctrl_startup_sb_edges,slow_cold_bcs,6.0,,schematic
   ctrl_startup_sb_edges,fast_hot_1v08,6.0,,schematic
   ctrl_startup_sb_edges,fast_cold_1v32,6.0,,schematic
   ctrl_handover_sr_edges,typ,5.0,,schematic
   ctrl_handover_sr_edges,slow_cold_bcs,5.0,,schematic
   ctrl_handover_sr_edges,fast_hot_1v08,5.0,,schematic
   ctrl_handover_sr_edges,fast_cold_1v32,5.0,,schematic
   ctrl_handover_sb_edges,typ,2.0,,schematic
   ctrl_handover_sb_edges,slow_cold_bcs,2.0,,schematic
   ctrl_handover_sb_edges,fast_hot_1v08,2.0,,schematic
   ctrl_handover_sb_edges,fast_cold_1v32,2.0,,schematic
   ctrl_arming_sr_edges,typ,6.0,,schematic
   ctrl_arming_sr_edges,slow_cold_bcs,6.0,,schematic
   ctrl_arming_sr_edges,fast_hot_1v08,6.0,,schematic
   ctrl_arming_sr_edges,fast_cold_1v32,6.0,,schematic
   ctrl_arming_sb_edges,typ,0.0,,schematic
   ctrl_arming_sb_edges,slow_cold_bcs,0.0,,schematic
   ctrl_arming_sb_edges,fast_hot_1v08,0.0,,schematic
   ctrl_arming_sb_edges,fast_cold_1v32,0.0,,schematic
   ctrl_pgood_rise_edge,typ,23.0,,schematic
   ctrl_pgood_rise_edge,slow_cold_bcs,23.0,,schematic
   ctrl_pgood_rise_edge,fast_hot_1v08,23.0,,schematic
   ctrl_pgood_rise_edge,fast_cold_1v32,23.0,,schematic
   ctrl_full_sb_edges,typ,2.0,,schematic
   ctrl_full_sb_edges,slow_cold_bcs,2.0,,schematic
   ctrl_full_sb_edges,fast_hot_1v08,2.0,,schematic
   ctrl_full_sb_edges,fast_cold_1v32,2.0,,schematic
   ctrl_regulation_sr_per_dec_high,typ,1.0,,schematic
   ctrl_regulation_sr_per_dec_high,slow_cold_bcs,1.0,,schematic
   ctrl_regulation_sr_per_dec_high,fast_hot_1v08,1.0,,schematic
   ctrl_regulation_sr_per_dec_high,fast_cold_1v32,1.0,,schematic
   ctrl_regulation_sb_edges,typ,0.0,,schematic
   ctrl_regulation_sb_edges,slow_cold_bcs,0.0,,schematic
   ctrl_regulation_sb_edges,fast_hot_1v08,0.0,,schematic
   ctrl_regulation_sb_edges,fast_cold_1v32,0.0,,schematic
   ctrl_regulation_gate_open,typ,8.0,,schematic
   ctrl_regulation_gate_open,slow_cold_bcs,8.0,,schematic
   ctrl_regulation_gate_open,fast_hot_1v08,8.0,,schematic
   ctrl_regulation_gate_open,fast_cold_1v32,8.0,,schematic
   ctrl_pgood_fall_edge,typ,50.0,,schematic
   ctrl_pgood_fall_edge,slow_cold_bcs,50.0,,schematic
   ctrl_pgood_fall_edge,fast_hot_1v08,50.0,,schematic
   ctrl_pgood_fall_edge,fast_cold_1v32,50.0,,schematic
   ctrl_rdy_low_sr_edges,typ,4.0,,schematic
   ctrl_rdy_low_sr_edges,slow_cold_bcs,4.0,,schematic
   ctrl_rdy_low_sr_edges,fast_hot_1v08,4.0,,schematic
   ctrl_rdy_low_sr_edges,fast_cold_1v32,4.0,,schematic
   ctrl_rdy_low_sb_edges,typ,4.0,,schematic
   ctrl_rdy_low_sb_edges,slow_cold_bcs,4.0,,schematic
   ctrl_rdy_low_sb_edges,fast_hot_1v08,4.0,,schematic
   ctrl_rdy_low_sb_edges,fast_cold_1v32,4.0,,schematic
