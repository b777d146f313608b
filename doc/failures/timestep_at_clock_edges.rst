ngspice stops at a clock edge
=============================

Whole-circuit runs stopped with "Timestep too small ... trouble with node vdd" at the start of a
rising clock edge, so no figure came out. With vdd fed through 1 Ohm, the power-up at typical of
commit a49fb4e stopped at 31.5 us after 318 CPU s. The same happened in 4 of the 8 mismatch
samples and in the planted-fault run. A supply of 1 mOhm, ``minbreak=1e-11``, decoupling on vdd
and the other options tried only moved the stop to another edge.

Cause
-----

The stop comes from the controller's kit cells, and two small decks reproduce it.

.. list-table::
   :header-rows: 1

   * - Deck
     - Stop
     - CPU
   * - rb_ctrl alone, supply ramp through 1 Ohm, clk and rst_n through 1 kOhm, dec high from
       1.1 us, rdy high from 25 us
     - 34.5 us
     - 177 s
   * - one sg13g2_dfrbpq_1 toggled through sg13g2_inv_1, same supply, clock without breakpoints
     - 4 to 45 us, in 8 of 8 runs
     - 3 s

With ``set ngdebug`` the log shows "non-convergence, node vdd is nan". The Newton solution has
turned into NaN, and ngspice then keeps the trouble node of the last ordinary failure in its
message. vdd (or rst_n with an ideal supply) is named only because it is the first node that
ngspice checks. With KLU the matrix is reported singular at xsb_flop.net5, the slave node of the
flip-flop that toggles at that edge.

A copy of the kit's PSP103 source, compiled with OpenVAF so that it prints every evaluation with
a terminal beyond 3 V, shows how the NaN arises. In the stopping runs the last accepted point
lies one rounding step before the clock's breakpoint (3.449999999999999e-05 s for the edge at
34.5 us). ngspice then does not start the edge with a short step, and its next attempt goes 1 ns
into the edge, to 34.501 us. The gated clock count_clk switches within that one step, and the
first Newton iterate puts the internal clock node clkneg of every sg13g2_dfrbpq_1 and
sg13g2_dfrbp_1, and net3 of the sg13g2_lgcp_1, at -4 to -6 V. A few iterates later the nodes of
the toggling flip-flop reach kilovolts, where the PSP gate-channel tunnelling current evaluates to
1e59 A and more, overflows, and makes the solution NaN. The OSDI models are evaluated at the
previous iterate, so every retry with a smaller step starts from the NaN again, down to a step
of 1.25e-20 s. Note that PSP, unlike the built-in SPICE models, limits no voltage between Newton
iterates, so nothing stops such an excursion.

These changes did not remove the stop in the single flip-flop deck. Each was run with supply
resistances of 1.000 to 1.089 Ohm, 8 runs each.

.. list-table::
   :header-rows: 1

   * - Change
     - Runs that stopped
   * - none
     - 8
   * - 100 pF on vdd
     - 8
   * - 1 pF on clk
     - 3
   * - clk straight from the source
     - 6
   * - ideal supply
     - 3
   * - ``method=trap``
     - 4
   * - JUNCAP2 level 1 (``swjuncap=1``) in a model copy
     - 1
   * - gate tunnelling off (``swigate=0``) in a model copy
     - 0

Gate tunnelling off is no cure for the whole circuit. The power-up at typical with it off in every
lv device still stopped at 31.5 us, because other parts of the model overflow at the same
iterates. A clock without breakpoints made the whole circuit stop at 3.5 us.

Fix
---

The bench builds each 2 ns clock edge from eight stacked pulse sources of vdd/8, 0.25 ns apart
(``benches/clock_edges.inc``, included by every whole-circuit and comparator bench). The pin still
sees a 1 MHz clock through 1 kOhm with 2 ns edges, but ngspice now has a breakpoint every 0.25 ns
along each edge. A point that lands short of one breakpoint can step at most to the next, during
which the source moves by vdd/8, too little for a kit cell to switch within one step. vdd is fed
through 1 Ohm again. ``minbreak=1e-11`` stays in the options because every run here used it, but it
does not prevent the stop.

The fix changes only the clock source, so it holds for any netlist of sg13g2 cells.

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
   * - rb_ctrl alone, as above
     - stopped at 34.5 us
     - ran to 60 us, 300.6 CPU s, 34,050 points
   * - powerup, typ
     - stopped at 31.5 us
     - ran to 75 us, ``error_mv`` -0.96, ``startup_us`` 46.5, 809 CPU s
   * - powerup, slow
     - not run with 1 Ohm
     - ran to 100 us, ``error_mv`` -5.92, ``startup_us`` 66.5, 1,165 CPU s
   * - powerup, fast
     - not run with 1 Ohm
     - ran to 75 us, ``error_mv`` 2.94, ``startup_us`` 36.5, 696 CPU s
   * - regulation, mismatch sample 1
     - stopped at 44.5 us
     - ran to 72 us, ``error_mv`` -7.18, 687 CPU s
   * - regulation, mismatch sample 2
     - stopped at 4.5 us
     - ran to 72 us, ``error_mv`` -3.98, 712 CPU s

The powerup runs come from ``signoff sim signoff/ronboost.toml powerup --corner C`` with
``reltol=1e-4``, and the mismatch samples from the decks that signoff writes for seeds 1 and 2
of the regulation bench at typical, rerun by hand. Mismatch samples 3 to 8 and the planted fault
were not rerun.

Once no run stopped, ``reltol`` was relaxed from 1e-4 to 1e-3, with ``abstol=1e-13`` and
``chgtol=1e-16`` as before. On the powerup bench at typical every printed figure moved by less
than 0.2 mV or not at all, and the cost fell by more than half.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``reltol=1e-4``
     - ``reltol=1e-3``
   * - ``error_mv``
     - -0.964
     - -0.817
   * - ``ripple_mv``
     - 25.242
     - 25.353
   * - ``target_v``
     - 2.702
     - 2.702
   * - ``startup_us``
     - 46.502
     - 46.502
   * - ``stress_v``
     - 2.7947
     - 2.7946
   * - CPU s a simulated microsecond
     - 10.8
     - 4.4
   * - time points a simulated microsecond
     - 860
     - 437

The relaxed tolerance was run at typical alone. The other corners and the mismatch samples have
not been rerun with it.

Stops away from the clock edges
-------------------------------

With the stacked clock edges and ``reltol=1e-3``, the whole sign-off run (``signoff run
signoff/ronboost.toml`` on commit 7fdda12 with the synchronous controller) still had one run of
16 stop: mismatch sample 5 of the regulation bench, at 0.79 us, inside the supply ramp, with the
same message. Its deck, rerun by plain ngspice to 0.8 us with every node saved, shows where. In
the last accepted step, of 6.5 ns, the output of the controller's sg13g2_lgcp_1 (the gated clock
into all eight flip-flops) moved from 0.12 to 0.20 V: its latch was resolving, with vdd at
0.47 V and clk at its full 1.2 V. The next step of 6.5 ns failed, and every smaller retry failed
after it, which is the NaN of the edges above. A latch that resolves is a fast event that no
source breakpoint marks.

Two changes followed. clk now comes from the vdd domain, as the port table has it, so its high
level follows the supply ramp (``benches/ronboost_bench.inc``). That alone only moved the stops:
the next whole run had all 8 mismatch samples finish, but the regulation bench at typical stopped
at 0.78 us in the ramp and the powerup at slow at 70.01 us, 10 ns after a falling clock edge.
Neither of these two was bisected to its cell and node; the first came in the ramp at the same
time as sample 5's, and the second where the comparator decides. In sample 5 the stop followed
steps of 6.5 to 10 ns while a latch began to move. ngspice's default ``trtol=7`` allows seven
times the estimated truncation error, and a smaller ``trtol`` makes it shorten the step sooner
when a node starts to accelerate, which is why it was tried.

.. list-table::
   :header-rows: 1

   * - Deck, plain ngspice
     - committed options
     - ``trtol=1``
     - ``trtol=2``
     - ``trtol=3``
     - ``reltol=1e-4``
   * - regulation, typ, clock following the ramp, to 3 us
     - stopped at 0.780 us
     - ran
     - ran
     - ran
     - ran
   * - regulation, typ, mismatch sample 5, clock at 1.2 V, to 3 us
     - stopped at 0.790 us
     - ran
     - ran
     - ran
     - ran
   * - powerup, slow, clock following the ramp, to 100 us
     - stopped at 70.01 us
     - ran (in the whole run below)
     - not run
     - ran, 540 CPU s
     - not run

The whole sign-off run with ``trtol=1`` (all 18 whole-circuit runs: powerup and rowline at three
corners, regulation at three corners and 8 mismatch samples, noload) finished every run, but at
10 to 14 CPU s a simulated microsecond, as dear as ``reltol=1e-4``: powerup 797 to 1,292 CPU s,
the others 331 to 529, and the figures part of the run took 1,412 s on 8 cores. ``trtol=3`` is
the one committed, as the cheapest of the values that ran every deck above. Whether it finishes
every run is shown only by the sign-off run named in the README.

It does not. The CI run of commit b037529 on a clean clone, with ``trtol=3``, finished 15 of its
18 whole-circuit runs and the fault run, but the regulation bench at typical stopped at
19.0087 us, 8.6 ns after a falling clock edge, where the comparator decides. That run had
finished with ``trtol=7`` (the whole run of the clock-following bench) and with ``trtol=1``. The
stops are therefore not removed: each change of step control moves them to another run, at a
rate of one or two runs in 16.

That stop was bisected by rerunning its deck (from the CI run of commit c283400, identical) by
plain ngspice from 18.95 us with every node saved. It lies in rb_comparator. In the last
accepted step, of 0.28 ns, the StrongARM's outputs ``out_fb`` and ``out_ref`` stood at 0.70 and
0.69 V, nearly balanced because vfb was close to vrst, and were regenerating, while the ready
detector's latch (``ready_out_vdd``, the gate of its feedback pair ``mready_latch_n_fb`` and
``mready_latch_p_fb``) moved from 2.16 to 2.25 V and ``dec_hv_b`` from 2.62 to 2.59 V. The next
step failed, and every smaller retry after it. This stop is a latch of the IP's own comparator
resolving, not a kit cell.

The PSP model, through OSDI, limits no voltage between Newton iterates, and ngspice starts each
retry of a failed step from the last iterate of the failed one (the OSDI load reads the previous
solution vector in every mode, and the transient loop restores nothing after a failure), so one
iterate that overflows ends the run.

The hold latch of the decision
------------------------------

The same deck, regenerated with ``signoff sim signoff/ronboost.toml regulation --corner typ`` on
commit 69c8722, stopped at the same 19.0087 us. It was rerun by plain ngspice with a copy of the
kit's PSP103 source compiled by OpenVAF with one added line that prints every evaluation with a
terminal pair beyond 5 V (a diagnostic copy, never used for a figure). The first iterate of the
failed step, 0.5 ns long, put ``dec_hv_b`` at 21.5 V and ``out_fb`` at -2.6 V, and the next
iterates of the StrongARM and of the hold latch reached 50 to 140 V.

A run of the same deck to 16.1 us saving the comparator's nodes shows why the hold latch takes
part. While the StrongARM resolves, both of its outputs rise together to 0.6 to 0.7 V before one
wins. The set devices of the hold latch (``mdec_n1`` and ``mdec_n3``) had their sources on vss and
their gates on the outputs, so both conducted at that common level, against the long PMOS that
hold the latch. At 16.0 us the held high side, ``dec_hv_b``, sagged from 2.697 to 2.622 V before
the StrongARM resolved. With a near-balanced input, as at 19.0 us, the StrongARM and the hold
latch were both near their trip points within one step, which is where the Newton iterate ran
away.

Each set device now has its source on the opposite output instead of vss, so it conducts on the
difference of the outputs and stays off while they rise together. The ready detector's hold
latch got the same change. No device was added.

.. list-table::
   :header-rows: 1

   * - Run, typical corner
     - Set devices on vss
     - Set devices on the opposite output
   * - regulation (``signoff sim``)
     - stopped at 19.0087 us
     - ran to 37 us: ``error_mv`` -4.64, ``ripple_mv`` 25.0, ``efficiency_pct`` 36.8, 266 CPU s
   * - comparator bench, ``ivout_na``
     - 39.1
     - 39.7
   * - comparator bench, ``delay_ns``
     - 9.44
     - 10.34
   * - comparator bench, ``offset_mv``
     - 4.62
     - 3.72
   * - comparator bench, ``rdy_on_v``
     - 2.0403
     - 2.0403

The regulation run had the change in the decision's hold latch alone; the comparator bench
figures include the ready detector's as well. Whether this ends the stops in every run is shown
only by a whole sign-off run, given below. The stops in the supply ramp (0.78 and 0.79 us, the controller's clock gate resolving at
a vdd of about 0.47 V) are in kit cells and are not touched by this change.

Stops after the hold-latch change
---------------------------------

Three whole sign-off runs followed the change, each with the other work of the day sharing the
machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Runs that stopped
   * - commit cc21020 (the change alone)
     - none of 18; the planted fault was caught
   * - the rebuilt pump drive on the schematic (commit d10038e)
     - none of 18
   * - the same with rb_pump drawn and extracted (commit 70db8d0)
     - 2 of 18: mismatch sample 5 of the regulation bench at 34.008 us, and the powerup at slow
       at 89.519 us

Sample 5 was rerun by plain ngspice with the diagnostic copy of PSP. Its stop is 8 ns after a
falling clock edge, in a step of 0.9 ns, and the first iterate of that step put the StrongARM's
outputs at 179 V (``out_ref``) and -39 V (``out_fb``). The hold latch is no longer involved, but
the StrongARM itself, regenerating from a nearly balanced input, is still where a long step fails.
The same rerun also showed iterates beyond 5 V at 19.009 us (the StrongARM again) that converged
without a stop, and the powerup at slow showed the StrongARM's ``node_ref`` at -42 V in an
iterate at 14.03 us, which also converged. The stop of the powerup at slow lies 18.5 ns after a
rising clock edge, while a pump edge starts. Its rerun with the diagnostic copy stopped at the
same 89.5185 us, and the first iterates of the failed step put ``mr1a`` 10 to 12 V from its
neighbours. ``mr1a`` is the node between the two series PMOS of an output path in stage 1 of the
regulation slice (``Mr1ca``, gated by the opposite plate, and ``Mr1ga``, gated by the level
shifter), which has no DC path while both are off and only its diffusion capacitance to hold
it. The level shifter of that stage switches at this time.

The comparator over the 8 mismatch samples (``make comparator-mismatch`` on commit 819e451)
stopped twice in the same way: the comparator bench of sample 5 at 87.22 us (trouble node
ibias) and the offset sweep of sample 2 at 28.03 us (trouble node vout). Neither was bisected,
so their cell and node are not known.

Before the set devices were moved, high-threshold inverters between the StrongARM and a NAND
hold latch were tried. The regulation run at typical then finished too, but the comparator bench
drew 75.5 nA from vout against 39.1, because the inverters conduct while the winning output
rises slowly through mid-rail, so that version was dropped.

A circuit-level cure would keep the StrongARM's regeneration slower than the steps that
ngspice takes near a balanced decision, for example with more capacitance on its outputs, at the
cost of current from vout. That has not been tried.

A stop in the supply ramp with the schematic pump
-------------------------------------------------

The regulation bench at typical with the schematic of rb_pump in place of its layout (``signoff
sim signoff/ronboost.toml regulation --corner typ --samples 0 --schematic`` on commit 103426c)
stopped at 0.7787 us, inside the supply ramp, with vdd at 0.467 V. The same bench with the
extracted rb_pump, the configuration that CI runs, finished. Its deck, rerun to 0.79 us with
every node saved and with the diagnostic copy of PSP, shows the controller's sg13g2_lgcp_1 as
the place. The clock was high from 0.5 us, so the clock gate's latch was closed, and it held
``net1`` at 0.29 V and ``int_GATE`` at 0.18 V, both near mid-supply at a supply of 0.46 V. As vdd
rose its gain grew and the two nodes began to separate, while ngspice took steps of 10 ns, the
largest allowed. The first iterate of the next 10 ns step put the latch's nodes 20 to 36 V apart
and the controller's flip-flops at 58 to 92 V.

The same deck with the clock's first rising edge moved from 0.5 to 2.5 us, after the ramp, ran
to 5 us in 25 CPU s, because the clock gate's latch is then transparent while vdd rises and
follows its GATE input. That change was not made to the benches, because the IP must work with a
clock that runs while the supply ramps, and the benches keep that case.

Stops after the pump's holds
----------------------------

With a hold on each m node of the pump (note on the floating m node), the two stops of the CI run
of commit 045934f are gone: the powerup at slow runs to 100 us and mismatch sample 5 of the
regulation bench to its end. The CI runs of commits a30e9cb and e0b7236 (the same circuits)
stopped in one run of 18, the rowline bench at slow, at 18.0104 us, 10.4 ns after a falling
clock edge, where the comparator decides. That stop has not been bisected. Nothing in the
comparator was changed, so the StrongARM's regeneration near a balanced input is still the
likeliest place, and sample 5 finishing shows only that its stop moved.

The comparator's regeneration has since been slowed (a narrower and longer NMOS latch pair and
longer set devices in the hold latch, note on comparator regeneration stops). With that change,
on commit 223e7ce, ``signoff sim signoff/ronboost.toml rowline --corner slow --samples 0 -j 1``
ran to its end (41.7 us, 970 CPU s, 24,207 time points) with ``droop_mv`` 75.4 and
``recovery_us`` 0, and the regulation bench at typical and fast ran as before. The stop at
18.0104 us was not bisected before the change, so its cause is inferred from the other
StrongARM stops, not shown.
