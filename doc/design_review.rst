Design review
=============

The plan was reviewed before any circuit was drawn, against the specification alone. Each
finding below gives the failing case that was worked through, how serious it is, what changed
in the design, and the bench or sign-off row that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Fast corner, 200 nA. A decision taken on the same rising edge that fired the pump saw
       Vout from before the previous edge had landed, so each crossing fired two edges and the
       ripple reached 94 to 104 mV.
     - serious
     - Each period runs edge, settle, decide. Pump edges leave the controller's toggle
       flip-flops on the rising edge and the comparator decides on the falling edge, 500 ns
       later.
     - ripple row at fast. The regulation bench prints ``settle_ns``, the shortest time from a
       pump edge to the next decision, which must be at least 400 ns.
   * - 2
     - Every corner. The StrongARM kickback (about 8 fC) landed on vfb, which the 10 nA
       follower restored only slowly, so vfb sat 0.1 to 0.3 V off at each decision.
     - serious
     - Equal cap_cmim on both comparator inputs, the replica mirror at 1:3 (30 nA), and the
       target sampled 10 ns before each decision.
     - comparator bench (``vfb_err_mv``, at most 5 mV), regulation and regulation_mismatch rows
   * - 3
     - Fast, 200 nA. About 15 flip-flops clocked every period and the comparator drew
       0.6 to 0.7 uA together, so efficiency fell to 24 to 29 %.
     - serious
     - At most 8 flip-flops, counters clocked through sg13g2_lgcp_1, comparator budget of
       250 nA, supply budget recomputed to 0.62 uA.
     - ctrl bench (``ctrl_vdd_na``, at most 100 nA at typical), efficiency row at fast,
       supply_current row
   * - 4
     - CI. About 640 transistors at 2.4 CPU s for each simulated microsecond put a
       whole-circuit run at 9 to 13 minutes.
     - serious
     - At most 400 transistors, benches started near the target, 1,600 us of whole-circuit
       simulation in CI. Not achieved: the whole circuit is about 600 transistors with a
       462-transistor controller. Only powerup starts unprepared, and the other benches
       precharge vout through a switch (notes on simulation cost, on the regulation benches'
       start and on the comparator's clock shifter in ``doc/failures/``).
     - every whole-circuit bench prints ``sim_cpu_s``, ``sim_points``, ``sim_length_us`` and
       ``cpu_s_per_us``; the README records the CI duration, 65 minutes on 8 cores
   * - 5
     - Slow corner, hand-over to regulation and entry into full strength. A mode change on the
       edge that moved the pump could cut a phase into a runt or freeze it in the dead time,
       taking about 2.8 pC from the reservoir.
     - serious
     - Pump edges come only from the toggle flip-flops, each slice has its own toggle, and a
       slice that holds stays in a complete phase.
     - phases bench at slow and fast with kit flip-flops driving it; startup row at slow
   * - 6
     - Power-up. A stale low decision from before rdy could arm pgood with Vout 150 mV below
       the band.
     - minor
     - pgood is armed only by a low decision taken after rdy was registered high, and rdy
       rises one start-up edge above the comparator's lowest working Vout.
     - ctrl bench sequence with a stale low decision; the powerup bench prints
       ``pgood_band_mv``, Vout's distance outside the band when pgood rises
   * - 7
     - Fast. The budgets used the nominal 33 pF, but cap_cmim is 0.9 times nominal at bcs,
       so one 1.65 pC edge gave 56 mV.
     - minor
     - Charge per edge at most 1.2 pC at fast, and every budget uses 29.7 pF at fast and
       36.3 pF at slow.
     - pump bench (``q_reg_pc`` at fast), ripple row at fast
   * - 8
     - Fast. A stress limit read as node voltage to ground failed in steady regulation,
       although no terminal pair exceeded 2 V.
     - minor
     - Device stress is judged between the terminals of each sg13_hv device.
     - pump bench (``stress_v``); the powerup and rowline benches print ``stress_v``
