Controller
==========

rb_ctrl turns the comparator's decisions into pump edges and raises pgood once the loop
regulates. It is one synchronous design of 8 flip-flops, all clocked by the one clock that
sg13g2_lgcp_1 gates, with rst_n as the only asynchronous reset. The gate is closed only in
steady regulation (pgood high, dec low and the count at zero). The RTL is ``rtl/rb_ctrl.sv``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - clk
     - input
     - 1 MHz clock. The rising edge registers dec and rdy and moves the slices
   * - rst_n
     - input
     - asynchronous reset, active low
   * - dec
     - input
     - comparator decision, high when Vout must rise, steady from the falling edge
   * - rdy
     - input
     - high once Vout can supply a valid decision
   * - sr
     - output
     - regulation slice toggle, one pump edge for each change
   * - sb
     - output
     - boost slice toggle
   * - pgood
     - output
     - high once the loop regulates

Modes
-----

Each rising edge of clk takes one decision (dec and rdy as they stand at the edge). The table
gives what the controller does with it. Every row is checked by the controller bench.

.. list-table::
   :header-rows: 1

   * - Mode
     - Entered when
     - sr
     - sb
   * - reset
     - rst_n low
     - held at 0
     - held at 0
   * - start-up
     - rdy low at the edge
     - toggles
     - toggles
   * - regulation
     - rdy high at the edge
     - toggles when dec is high
     - held
   * - full strength
     - the fourth high decision in a row, counted as below
     - toggles
     - toggles on that edge and on each later high, until dec falls

pgood follows these rules:

- The decision taken on the first edge that registers rdy high can be a stale one from before
  rdy, so it never arms pgood and does not count towards full strength.
- A low decision on a later edge, with rdy still high, arms pgood. pgood rises on the eighth
  edge after the arming edge, provided rdy is high on every one of them. Full strength is held
  off during these eight periods, whatever dec does.
- pgood falls when rst_n is asserted, on the first edge that registers rdy low, and on the 32nd
  high decision in a row taken with pgood high. The count of highs restarts when pgood rises,
  and the decision on that edge is not counted. Highs taken while arming therefore count
  neither towards full strength nor towards the fall.
- After a fall on 32 highs, full strength goes on while dec stays high, and the next low
  decision arms pgood again.

A row-line step gives a few high decisions in a row (full strength for the recovery), far fewer
than 32, so pgood stays high.

Controller bench
----------------

The bench (``tests/controller/rb_ctrl_tb.sv``) drives the real-number model ``rb_model``, which
contains rb_ctrl, with a 1 MHz clock, vdd at 1.2 V, vrst at 1.8 V and a 200 nA load. A
reference of the mode table runs beside the design. It is a cycle model written from the
rules above in their own terms (decisions since rdy was registered, arming periods, highs in a
row) and shares no state encoding with the RTL. Before every decision the bench compares sr,
sb and pgood with the reference, and each mismatch counts one failure. Each sequence below also
checks its own expected outcome.

.. list-table::
   :header-rows: 1

   * - Sequence
     - Decisions
     - Checked
   * - power-up
     - closed loop from reset
     - pgood rises within 300 periods
   * - regulation
     - closed loop, 40 periods
     - both pump edges and skipped pulses occur, pgood stays high
   * - row-line step
     - closed loop, 2.9 uA drawn for one period
     - pgood stays high for the next 40 periods
   * - start-up
     - forced, rdy low
     - both slices move every period, pgood low
   * - stale decision
     - forced low on the first edge with rdy, then 13 highs
     - no slice moves on the low, pgood is not armed
   * - arming
     - a low, then 8 highs
     - sr moves on each high, sb held, pgood rises on the eighth
   * - single decisions
     - 1001011010001
     - one sr edge for each high, none for a low, sb held
   * - full strength
     - a low, 10 highs, a low, 3 highs
     - sb from the fourth high on, stops when dec falls, needs four new highs
   * - row-line step
     - forced, 20 highs
     - pgood stays high
   * - 32 highs
     - 37 highs, then 8 lows
     - pgood falls on the 32nd high, full strength stays on, pgood back 8 periods after the next low
   * - rdy falls
     - rdy low with pgood high, and again while arming
     - pgood falls, both slices move, arming starts over
   * - reset
     - rst_n pulsed with pgood high, in full strength, start-up, arming and full strength
       before arming
     - sr, sb and pgood 0 at once, slices held during reset
   * - gated clock
     - lows in steady regulation, then a high
     - the gated clock stays low, and opens for the high
   * - random
     - 5,000 periods from a fixed seed: runs of 1 to 8 highs, some of 25 to 47, runs of lows,
       rdy dropped and rst_n pulsed now and then
     - the reference alone. pgood must rise, fall on 32 highs and reach full strength at least
       once each

The closed-loop sequences come first. The bench then forces dec and rdy on each falling edge,
as the comparator would drive them, through ``force dut.dec`` and ``force dut.rdy``.

Reset test
----------

The reset test (``tests/controller/rb_ctrl_reset_tb.sv``) starts with clk, rst_n, dec and rdy
unknown, asserts rst_n, and releases it in each of four places: in the middle of the high
phase, in the middle of the low phase, on a rising edge and on a falling edge. It then runs 60
periods through start-up, arming, regulation and full strength, with rdy dropped twice and dec
from a fixed seed. sr, sb and pgood are checked 1 ns after every clock edge, in reset and at
the release, and each output found x or z at a check counts one. Each of the four releases runs on the
RTL and on the gate-level netlist that ``make ctrl`` synthesises onto kit cells.

Running the benches
-------------------

``make controller`` synthesises the netlist, compiles both benches with Icarus
(``iverilog -g2012``) and the kit's cell models, runs them and prints ``failures`` and
``unknown_outputs``. signoff runs the same script as the command bench ``controller``::

    signoff sim signoff/ronboost.toml controller

The bench's sources are listed in ``tests/controller/sources.f``, the model
``model/rb_model.sv`` and the RTL.

Results
-------

The figures below were printed by ``tclsh tests/controller/run.tcl`` on commit d8651f7, with
``model/rb_model.sv`` of commit 79874af. In the sign-off run of ``.ci/run`` on commit 704791e,
with the model as merged, ``failures`` and ``unknown_outputs`` were 0 again.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - ``failures``
     - 0 (6,443 periods)
     - 0
   * - ``unknown_outputs`` (4 releases, RTL and gates)
     - 0
     - 0
   * - closed-loop power-up, periods from reset to pgood
     - 37
     -
   * - closed-loop regulation, pump edges and skipped pulses in 40 periods
     - 14 and 26
     -
   * - random part, pgood rises, falls on 32 highs, full-strength edges
     - 64, 41, 2,685
     -

The planted logic fault (``tests/faults/counter_never_clears.patch``), in which a low decision
no longer clears the count, gave 3,764 failures of the controller bench on commit d8651f7, run by
``signoff run --only faults`` on a configuration kept in the build folder that holds only the
controller bench and this fault. In the sign-off run of commit 704791e it gave 3,776 failures
and was caught.

Stock flow
----------

``make flow`` takes rb_ctrl through the kit's stock OpenROAD flow (``$FLOW_HOME``, platform
ihp-sg13g2) with ``flow/config.mk`` and ``flow/rb_ctrl.sdc``. It stops at once, naming the
missing file, if the flow, the platform or one of its Liberty files is absent. signoff runs it
as the command bench ``flow``. The flow synthesises the RTL itself, so its netlist is not the
one that ``make ctrl`` writes for the transistor-level benches.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - clock
     - 1000 ns, 0.2 ns uncertainty, 2 ns transition
   * - dec and rdy
     - from the falling edge, 5 ns early and 100 ns late
   * - rst_n
     - 0 ns early and 100 ns late from the rising edge
   * - sr, sb and pgood
     - 0 ns hold and 20 ns setup at the next block, 5 fF each
   * - derate
     - 0.95 early and 1.05 late
   * - corners
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, both repaired
   * - clock tree
     - ``CTS_CLUSTER_SIZE`` 8, ``CTS_BUF_DISTANCE`` 100 um
   * - tracks
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5, global route adjustment 0.3
   * - repair
     - after the tree (``SKIP_CTS_REPAIR_TIMING`` and ``flow/post_cts.tcl``), hold margin 0.1 ns
   * - fill
     - sg13g2_fill_1 and sg13g2_fill_2, no decaps
   * - floorplan
     - die 110 by 110 um, core 75 by 75 um (note on the stock flow's power grid)
   * - threads
     - 2

The clock gate is timed by its gating check. OpenSTA takes the check on the GATE pin of
sg13g2_lgcp_1 from the kit's Liberty, and ``flow/corner_slack.tcl`` writes the worst paths to
it at each corner into ``6_corner_paths.rpt``. The same script writes each corner's worst setup
and hold slack, with the parasitics that the flow extracts from the routed design, into
``6_corner_slack.rpt``. ``slack_slow_ns`` and ``slack_fast_ns`` are the worse of the two at each
corner. ``violations`` adds the detailed router's DRC errors, the antenna violations and the
slew, capacitance and fanout violations of the final report.

The figures below were printed by ``make flow`` on commit b8521b8, which took 43 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - worst setup slack, ns
     - 398.17
     - 399.13
   * - worst hold slack, ns
     - 0.55 (sr output)
     - 0.12 (pgood to pgood)
   * - clock gating check, setup and hold slack, ns
     - 398.95 and 0.71
     - 399.47 and 0.17
   * - ``slack_slow_ns``, ``slack_fast_ns``
     - 0.5512
     - 0.1157

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ``violations``
     - 0 (DRC 0, antenna 0, slew 0, capacitance 0, fanout 0)
   * - cell area
     - 1,127 um2 (71 cells: 8 flip-flops, 1 clock gate, 3 clock buffers, 23 port and repair
       buffers, 36 logic cells)
   * - die
     - 12,100 um2
