Block benches at the crossings
==============================

The corners of the sign-off run pair each process with its own supply, temperature and passive
corner. The ranges also allow three crossings of them, so each block's shortest bench is run
once at each crossing, outside CI, before the corners count as closed. The typical case is run
with the same generated decks as a reference.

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

No corner of the sign-off configuration holds these cases, and ``signoff sim`` runs only the
corners that the configuration names, so ``benches/crossings.tcl`` writes a plain ngspice deck for
each case and bench. Each deck loads the kit's corner sections (cornerMOSlv, cornerMOShv, cornerRES,
cornerCAP, cornerHBT and cornerDIO), sets the temperature, vdd and the corner parameter vrst, and
takes the simulator options of the sign-off configuration. The bench and the cells that it
includes are written out in the deck, with each kit device placed as the subcircuit instance
that the kit's ngspice models need. ngspice runs on one thread with the kit's start-up file
copied beside the deck, at most two runs at a time. At the typical corner these decks gave the
same figures as ``signoff sim``, within 0.1 %, for all five benches.

The pump and phases benches hold vout at a level that they pick from the supply, the slow target
(2.83 V) at 1.08 V and the fast one (2.56 V) at 1.32 V. At fast_hot_1v08 they therefore hold
2.83 V, above the fast process's own target (the replica's ``target_v`` below), which is the
harder case for the headroom checks and the easier one for the charge per edge, so the pump bench
runs there once more with vout held at that case's replica target, in a row of its own. At
fast_cold_1v32 they hold 2.56 V, below the target of a cold fast process, which is the harder
case for the charge per edge.

The figures below come from ``make crossings CROSSINGS_OUT=/work/runs/headroom/crossings`` on commit 223e7ce. The pump bench printed no
``stress_v`` between the rebuild of the pump drive and commit 0a60be4, and a run of those commits gives that figure no value. To run it again, use ``make crossings CROSSINGS_OUT=FOLDER``, which
writes this file.

Checks
------

Each checked figure is judged against the budget or limit of the plan that its bench serves.
A figure marked "no value" was not printed, which counts as missed.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - Cases
     - Reason
   * - replica
     - ``target_v``
     - at most 3.0
     - every case
     - the slow headroom rests on a target of at most 3.0 V
   * - replica
     - ``target_v``
     - at least 2.525
     - every case
     - the band's lower edge stays above rdy's 2.45 V ceiling
   * - comparator
     - ``vfb_err_mv``
     - at most 5
     - every case
     - vfb within 5 mV of its settled value at each decision
   * - comparator
     - ``rdy_on_v``
     - at most 2.45
     - every case
     - rdy rises at no more than 2.45 V
   * - comparator
     - ``rdy_margin_v``
     - at least 0
     - every case
     - rdy rises above the lowest Vout that decides correctly
   * - comparator
     - ``rdy_early_v``
     - at most 0.54
     - every case
     - rdy low while vout ramps up, below half of 1.08 V
   * - comparator
     - ``offset_mv``
     - at most 25
     - every case
     - offset 20 mV and kickback 5 mV of the regulation budget
   * - comparator
     - ``offset_mv``
     - at least -25
     - every case
     - offset 20 mV and kickback 5 mV of the regulation budget
   * - comparator
     - ``delay_ns``
     - at most 500
     - every case
     - dec settled before the rising edge that registers it
   * - comparator
     - ``stress_v``
     - at most 3.3
     - every case
     - no terminal pair of an sg13_hv device above 3.3 V
   * - pump
     - ``q_reg_pc``
     - at most 1.2
     - every case
     - regulation slice charge per edge, 40 mV on 29.7 pF
   * - pump
     - ``i_reg_ua``
     - at least 0.37
     - slow_cold_bcs, fast_hot_1v08
     - headroom at 1.08 V, regulation slice alone
   * - pump
     - ``i_both_ua``
     - at least 0.7
     - slow_cold_bcs, fast_hot_1v08
     - headroom at 1.08 V, both slices at the top of the band
   * - pump
     - ``stress_v``
     - at most 3.3
     - every case
     - no terminal pair of an sg13_hv device above 3.3 V
   * - phases
     - ``dead_min_ns``
     - at least 0
     - every case
     - non-overlapping phases
   * - phases
     - ``runt_ns``
     - at least 900
     - every case
     - every phase complete, a clock period less its dead times
   * - phases
     - ``frozen``
     - exactly 0
     - every case
     - no slice held in the dead time
   * - ctrl
     - ``ctrl_vdd_na``
     - at most 100
     - typ
     - controller budget at typical
   * - ctrl
     - ``ctrl_vdd_na``
     - at most 330
     - fast_hot_1v08, fast_cold_1v32
     - controller budget at fast
   * - ctrl
     - sequence counts
     - as at the three sign-off corners
     - every case
     - each edge count of the scripted sequence

Replica
-------

.. list-table::
   :header-rows: 1

   * - Case
     - ``target_v``
     - ``vgs_mv``
     - ``ifollow_a``
     - CPU s
   * - typ
     - 2.702 (met)
     - 902.2
     - -2.973e-08
     - 0.4
   * - slow_cold_bcs
     - 2.826 (met)
     - 1026
     - -2.956e-08
     - 0.4
   * - fast_hot_1v08
     - 2.563 (met)
     - 762.5
     - -2.994e-08
     - 0.3
   * - fast_cold_1v32
     - 2.636 (met)
     - 836.2
     - -2.999e-08
     - 0.2

Comparator
----------

.. list-table::
   :header-rows: 1

   * - Case
     - ``vfb_err_mv``
     - ``rdy_on_v``
     - ``rdy_margin_v``
     - ``rdy_early_v``
     - ``offset_mv``
     - ``delay_ns``
     - ``stress_v``
     - ``dec_min_v``
     - ``ivout_na``
     - ``ivdd_na``
     - CPU s
   * - typ
     - 0.3637 (met)
     - 2.04 (met)
     - 0.9918 (met)
     - 1.936e-05 (met)
     - 3.721 (met)
     - 14.9 (met)
     - 2.806 (met)
     - 1.049
     - 42.66
     - 13.85
     - 42
   * - slow_cold_bcs
     - 0.2028 (met)
     - 2.041 (met)
     - 0.992 (met)
     - 1.806e-05 (met)
     - 2.639 (met)
     - 21.69 (met)
     - 2.883 (met)
     - 1.049
     - 42.04
     - 11.07
     - 40
   * - fast_hot_1v08
     - 0.4484 (met)
     - 1.801 (met)
     - 0.7527 (met)
     - 2.875e-05 (met)
     - 2.902 (met)
     - 17.31 (met)
     - 2.691 (met)
     - 1.049
     - 41.34
     - 12.52
     - 31
   * - fast_cold_1v32
     - 0.1822 (met)
     - 2.12 (met)
     - 1.072 (met)
     - 2.684e-05 (met)
     - 4.428 (met)
     - 13.08 (met)
     - 2.823 (met)
     - 1.049
     - 40.85
     - 15.58
     - 32

Pump
----

.. list-table::
   :header-rows: 1

   * - Case
     - ``q_reg_pc``
     - ``i_reg_ua``
     - ``i_both_ua``
     - ``stress_v``
     - ``q_boost_pc``
     - ``ratio_reg``
     - ``pump_eff_pct``
     - CPU s
   * - typ
     - 0.8198 (met)
     - 0.8198
     - 1.86
     - 1.837 (met)
     - 1.23
     - 3.093
     - 72.74
     - 96
   * - slow_cold_bcs
     - 0.3144 (met)
     - 0.3144 (missed)
     - 0.6205 (missed)
     - 1.651 (met)
     - 0.4717
     - 3.28
     - 79.89
     - 84
   * - fast_hot_1v08
     - 0.3 (met)
     - 0.3 (missed)
     - 0.5829 (missed)
     - 1.631 (met)
     - 0.4514
     - 3.388
     - 77.36
     - 89
   * - fast_cold_1v32
     - 1.161 (met)
     - 1.161
     - 2.73
     - 1.977 (met)
     - 1.74
     - 3.057
     - 63.45
     - 111
   * - fast_hot_1v08, vout held at 2.563 V
     - 0.538 (met)
     - 0.538 (met)
     - 1.176 (met)
     - 1.631 (met)
     - 0.8076
     - 3.171
     - 74.83
     - 86

Phases
------

.. list-table::
   :header-rows: 1

   * - Case
     - ``dead_min_ns``
     - ``runt_ns``
     - ``frozen``
     - ``dead_max_ns``
     - ``iphases_na``
     - CPU s
   * - typ
     - 2.713 (met)
     - 997.3 (met)
     - 0 (met)
     - 2.72
     - 78.07
     - 31
   * - slow_cold_bcs
     - 3.951 (met)
     - 996 (met)
     - 0 (met)
     - 3.959
     - 59.43
     - 30
   * - fast_hot_1v08
     - 2.726 (met)
     - 997.3 (met)
     - 0 (met)
     - 2.73
     - 98.58
     - 35
   * - fast_cold_1v32
     - 1.721 (met)
     - 998.3 (met)
     - 0 (met)
     - 1.726
     - 103.7
     - 36

Controller
----------

.. list-table::
   :header-rows: 1

   * - Case
     - ``ctrl_vdd_na``
     - sequence counts
     - ``ctrl_idle_na``
     - ``sr_clk_to_q_ns``
     - ``ctrl_transistors``
     - CPU s
   * - typ
     - 177.4 (missed)
     - as expected (met)
     - 24.47
     - 0.6051
     - 462
     - 189
   * - slow_cold_bcs
     - 138.1
     - as expected (met)
     - 10.93
     - 1.024
     - 462
     - 206
   * - fast_hot_1v08
     - 345.1 (missed)
     - as expected (met)
     - 197.3
     - 0.5843
     - 462
     - 194
   * - fast_cold_1v32
     - 253.8 (met)
     - as expected (met)
     - 61.86
     - 0.4047
     - 462
     - 202

Misses and stops
----------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Case
     - Figure
     - Value
     - Limit
     - Outcome
   * - pump
     - fast_hot_1v08
     - ``i_both_ua``
     - 0.5829
     - at least 0.7
     - missed
   * - pump
     - fast_hot_1v08
     - ``i_reg_ua``
     - 0.3
     - at least 0.37
     - missed
   * - pump
     - slow_cold_bcs
     - ``i_both_ua``
     - 0.6205
     - at least 0.7
     - missed
   * - pump
     - slow_cold_bcs
     - ``i_reg_ua``
     - 0.3144
     - at least 0.37
     - missed
   * - ctrl
     - fast_hot_1v08
     - ``ctrl_vdd_na``
     - 345.1
     - at most 330
     - missed
   * - ctrl
     - typ
     - ``ctrl_vdd_na``
     - 177.4
     - at most 100
     - missed
