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
       ``cpu_s_per_us``; the README records the CI duration, 27 minutes on 8 cores in the CI
       run of commit 6635331
   * - 5
     - Slow corner, hand-over to regulation and entry into full strength. A mode change on the
       edge that moved the pump could cut a phase into a runt or freeze it in the dead time,
       taking about 2.8 pC from the reservoir.
     - serious
     - Pump edges come only from the toggle flip-flops, each slice has its own toggle, and a
       slice that holds stays in a complete phase.
     - phases bench at typical, slow and fast with kit flip-flops driving it; startup row at slow
   * - 6
     - Power-up. A stale low decision from before rdy could arm pgood with Vout 150 mV below
       the band.
     - minor
     - pgood is armed only by a low decision taken after rdy was registered high, and rdy
       rises one start-up edge above the comparator's lowest working Vout.
     - ctrl bench sequence with a stale low decision and the controller bench's stale-decision
       sequence in Icarus; the powerup bench prints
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

Review of the first transistor cut
----------------------------------

The first cut was reviewed again once it ran. These are the findings of that review (R1 to R8 and
9 to 15), with what was done about each. Figures named "the CI run" are those of the README's
results table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Whole circuit, every corner. ngspice stopped with "Timestep too small" 0 to 0.6 ns into a
       clock edge, in 4 of 8 mismatch samples, the planted-fault run and 4 of 5 runs with a 1 Ohm
       supply.
     - serious
     - Bisected to the kit flip-flops and clock gate: a step of about 1 ns into an edge lets the
       first Newton iterate drive their internal clock nodes to -4 to -6 V, and PSP, which limits
       no voltage, overflows to NaN. Each clock edge is now stacked from eight sources 0.25 ns
       apart, the clock's high level follows the supply ramp, and ``trtol=3`` keeps steps short
       where latches resolve. vdd is fed through 1 Ohm. A later stop was bisected to the
       comparator's hold latch, whose set devices conducted on the StrongARM's common level; each
       now has its source on the opposite output. A stop of the powerup at slow was bisected to
       a floating node between the two series PMOS of a pump output path, which now has a hold.
       Stops where the StrongARM regenerates were bisected to steps as long as its regeneration
       time constant. Its NMOS latch pair is now narrow and long and the hold latch's set
       devices long, and the comparator benches stack their clock edges too. Stops remain in
       comparator decks outside CI, mostly where they climb through a vout below the
       comparator's working range (notes on clock-edge stops, on the floating m node and on
       comparator regeneration stops in ``doc/failures/``).
     - every whole-circuit run of the CI run, at three corners, the 8 samples and the fault. In
       the CI run of commit 6635331 all 18 runs and the fault run finished. Not met outside CI:
       the offset sweep of sample 3 in ``make comparator-mismatch`` stopped, as
       ``signoff/pending`` says
   * - R2
     - CI. 13.4 CPU s a simulated microsecond, 17 CPU minutes a power-up, 65 minutes of CI.
     - serious
     - Only powerup starts unprepared; regulation, noload and rowline precharge vout through a
       kit switch. ``reltol`` relaxed from 1e-4 to 1e-3, moving the powerup figures at typical
       by at most 0.15 mV.
     - each whole-circuit run prints ``sim_cpu_s``, ``sim_points``, ``sim_length_us`` and
       ``cpu_s_per_us``; the README gives them and the CI duration
   * - R3
     - Fast, 200 nA. The controller drew 473 nA, more than the load.
     - serious
     - Controller rebuilt (R4). Its current is still over the limits, 177 nA at typical and
       474 nA at fast against 100 and 330, after three recorded attempts (note on controller
       current). Listed in ``signoff/pending``.
     - ctrl bench ``ctrl_vdd_na`` and ``ctrl_transistors``; efficiency row at fast, met in the
       CI run
   * - R4
     - Flow. Counter stages and pgood clocked by flip-flop outputs, clears made from logic that
       includes the gated clock.
     - serious
     - ``rtl/rb_ctrl.sv`` is one synchronous design: eight sg13g2_dfrbpq_1 on one sg13g2_lgcp_1,
       rst_n the only asynchronous reset. ``rtl/synth.tcl`` stops if a flip-flop is clocked or
       reset from any other net.
     - ctrl bench sequence counts at three corners; ``tests/netlist.test``; the ``slack_slow`` and
       ``slack_fast`` rows of the stock flow, which times the clock gate's gating check
   * - R5
     - Every corner. With both bottom plates low in the dead time a falling plate is held by no
       switch, and its junction into the isolated well forward-biases by up to 1.1 V.
     - serious
     - Plate phases complementary with aligned edges, switch phases non-overlapping, and each
       output path a cross-coupled PMOS in series with a PMOS driven by a capacitor-coupled
       level shifter clamped to its rail (note on pump junctions). Met in regulation and at full
       strength; the first start-up edges still reach 0.9 V, listed in ``signoff/pending``.
     - pump bench ``junction_fwd_reg_v``, ``junction_fwd_full_v``, ``junction_fwd_start_v`` and
       the well charges, at three corners
   * - R6
     - Mismatch or extracted run. The row line closed at a fixed time and could step before the
       loop regulates.
     - minor
     - The rowline measurement fails unless pgood is high and rose at least 3 us before the
       switch closes.
     - rowline measurement; ``tests/measure.test`` (row-hold cases)
   * - R7
     - Slow. ``edges_per_crossing`` read 2 for two legitimate high decisions in a row.
     - minor
     - See 12.
     - regulation bench
   * - R8
     - Every corner. The comparator's offset is +4.6 mV because vrst carries 1 pF against
       150 fF on vfb.
     - minor
     - Accepted and documented in the note on the comparator's kickback offset.
     - the model bench, whose fitted comparator offset (5.55, 3.73 and 7.41 mV at typ, slow and
       fast) includes the kickback offset; ``model_agreement`` met at three corners
   * - 9
     - Fast. The clock gate and eight kit flip-flops alone take 193 nA, and the mode table
       needed 9 flip-flops.
     - serious
     - One shared five-bit count serves the full-strength run, the arming of pgood and its
       32-period fall; 8 flip-flops, 462 transistors. The current limit is still missed (R3).
     - ctrl bench ``ctrl_transistors`` and ``ctrl_vdd_na`` at fast; ctrl_clock bench for the
       clock floor; the controller bench's arming sequence with highs during arming
   * - 10
     - Fast, regulation. A falling plate lands 0.66 V below its rail; no phase order keeps its
       junction off.
     - serious
     - See R5. The falling plate is caught by the cross-coupled NMOS that the rising plate
       gates, in plate edges of about 60 ns at typical.
     - pump bench ``junction_fwd_reg_v`` at fast
   * - 11
     - CI. 5 CPU minutes bought 22 to 57 us of simulation.
     - serious
     - Precharged benches (R2); noload at typical only, precharged 60 mV under its target, with
       two pulse periods.
     - each run's cost figures; CI duration in the README
   * - 12
     - Any corner. ``edges_per_decision`` is 1 by construction.
     - minor
     - ``settle_ns``, the shortest time from a pump edge to the next decision, replaces it.
     - regulation bench prints ``settle_ns`` and warns below 400 ns
   * - 13
     - Mismatch. With precharged benches, start-up and rdy's hand-over run only in powerup.
     - minor
     - The comparator over the 8 samples, outside CI: rdy's threshold, the lowest deciding Vout
       and the offset (``make comparator-mismatch``).
     - ``doc/comparator_mismatch.rst``
   * - 14
     - Reset released on a clock edge takes a different first edge at each corner.
     - minor
     - The controller's reset test in Icarus releases rst_n mid-high, mid-low, on the rising and
       on the falling edge, on the RTL and on the gate-level netlist.
     - ``controller_reset`` row, ``unknown_outputs`` 0
   * - 15
     - The controller's budget assumed the gate open in 4 of 20 periods; clears and arming open
       it in about 8.
     - minor
     - The ctrl bench runs 20 periods with 4 high decisions and prints how often the gate opens.
     - ctrl bench ``regulation_gate_open``

Review after the pump core was drawn
------------------------------------

The landed design was run again on a clean clone, its netlists and benches were read, and four
whole-circuit cases outside the benches (a stopped clock, a Vrst step, load steps, and a train of
row lines with a supply step) were run at typ, slow, fast and off-corner with the extracted core.
Every one of those 16 runs ended and each case was graceful. These are its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The crossings and the comparator's mismatch record were run by about 1,000 lines of Tcl
       that wrote decks, ran ngspice and judged figures beside signoff, which runs extra
       corners with their passives and mismatch samples itself.
     - serious
     - Both records are configurations in ``crossings/`` (``crossings.toml`` with the crossing
       cases as corners and their checks as rows, ``comparator_mismatch.toml`` with 8 samples),
       run by ``make crossings`` and ``make comparator-mismatch`` through ``signoff run``. The
       deck-writing scripts and their tests are removed.
     - ``make crossings`` and ``make comparator-mismatch`` on commit b68ca87, both SIGNOFF OPEN
       with only the misses listed in ``signoff/pending`` (``doc/crossings.rst``,
       ``doc/comparator_mismatch.rst``)
   * - 17
     - A testbench with one pulse source for the clock, as a user writes it, stopped with
       "Timestep too small" in 3 of 3 whole-circuit runs at typ.
     - serious
     - The datasheet's section on simulating the IP gives the files to include, the clock built
       from stacked edges as ``benches/clock_edges.inc`` builds it and why, the options and the
       cost of a run.
     - ``doc/datasheet.rst``, Simulating the IP
   * - 18
     - Clock stopped for 20 us at fast. Vout fell 155 mV under its target while pgood stayed
       high, and stayed high through the recovery after the restart.
     - minor
     - The datasheet states that regulation and pgood are clocked, that pgood is valid only while
       clk runs, and what happens after a restart.
     - ``doc/datasheet.rst``, Clock stops
   * - 19
     - Notes named a scratch folder of the machine, so their attempts could not be redone.
     - minor
     - No committed file names a machine folder. Each attempt's changed netlist lines are in
       its note. Where they were no longer in the history they were written again from the
       note's description, and the note says so.
     - notes on pump headroom at the crossing, on dead-time junctions and on start-up junctions
   * - 20
     - The pump core bench drove rb_pump's phase inputs from ideal sources with no source
       impedance and a switch timing that was not rb_phases'.
     - minor
     - The phases bench prints rb_phases' order and edges at each corner, and the pump core
       bench drives the phases with that timing through 1 kOhm.
     - ``pump_current_top`` 0.766 uA at slow, against 0.7 (``signoff sim signoff/rb_pump.toml
       pump_core --corner slow`` on commit 7e57da8)
   * - 21
     - ``model_agreement`` was a lone maximum, so a model far below the transistors passed.
     - minor
     - The locked row is now at least -25 and at most 25 mV, and the project's copy follows it.
     - ``signoff lock``; the model bench at three corners
   * - 22
     - Each isolated p-well shares its nBuLay and n-well ring with the stage's pmos on the upper
       rail, so at start-up, while the upper rail is below the lower, the p-well to nBuLay
       junction conducts into the substrate. No netlist has this junction.
     - serious
     - Measured only. The pump bench prints each p-well's forward bias into its nBuLay, 0.832,
       0.787 and 0.944 V at typ, slow and fast in the first start-up edges. The kit's isolbox
       with the drawn areas stopped ngspice at every corner, so the charge is not measured. The
       circuit fix, each ring on its pair's own lower rail apart from the pmos n-well, is not
       yet attempted.
     - pump bench ``pwell_fwd_start_v`` and ``pwell_fwd_ramp_v`` (commit 9497f5e); listed in
       ``signoff/pending`` as ``pump_startup_junctions``
   * - 23
     - A slice frozen for milliseconds holds its switch gates only on coupling capacitors,
       which leak toward the upper rail, and its next edge then forward-biases a clamp
       junction as the uncharged first start-up edge does.
     - serious
     - Measured only. The pump_frozen bench fires one edge from a slice whose switch gates sit
       at the upper rail and prints 0.869, 0.797 and 0.904 V at typ, slow and fast. The circuit
       fix, a static latch on each switch gate, is not yet attempted.
     - ``pump_frozen`` bench (commit 9497f5e); listed in ``signoff/pending`` as
       ``pump_frozen_slice``
