Whole-circuit simulation cost
=============================

The plan allows 3 CPU seconds for each simulated microsecond and about 5 CPU minutes for each
whole-circuit run. The first whole-circuit runs at the typical corner cost 11 to 15 CPU
seconds for each simulated microsecond, with 700 to 840 accepted time points a microsecond at 13
to 20 ms each. The benches print ``sim_cpu_s`` and ``sim_points`` from ngspice's own counts.

Cause
-----

About 500 of the time points in each period fall within 25 ns of the rising clock edge, where the
controller's flip-flops, the comparator's clock and the pump drivers all switch, and about 275
fall around the falling edge, where the comparator decides. Raising the largest step from 20 ns
to 100 ns saves about 4 %. The controller's transistors dominate the cost of each point: at 664
transistors it was about 14 ms a point on its own bench, and at 472 it is about 11 ms.

Fix
---

In the CI run of commit 474f24c, each whole-circuit run cost 840 to 1,840 CPU seconds, 11 to
15 CPU seconds for each simulated microsecond. The controller was cut from 664 to 472
transistors. The cost is still about four times the
plan's, and the whole-circuit benches start from power-up (see the note on regulation benches),
so CI took 65 minutes on 8 cores, with 5.1 CPU hours of ngspice runs. Further cuts need a controller with fewer cells.

With the rebuilt pump drive
---------------------------

In the CI run of commit 045934f, with rb_pump drawn and extracted, the powerup runs cost 684 and
788 CPU s at fast and typical (budget 480), the regulation runs 312 to 459 (budget 300), and the
whole of ``.ci/run`` took 1,780 s on 8 cores. A period of the regulation bench at typical holds
about 270 points in the 25 ns after the falling clock edge and about 215 after the rising one,
against about 95 in the rest of the period (commit 69c8722, before the pump drive was rebuilt).
The rebuilt pump adds 24 sg13_hv devices to each time point, and the powerup at typical takes
42,527 points against 40,401 before. Not fixed; the row ``run_cost`` stays in
``signoff/pending``.

Where the time points go
------------------------

The rerun of mismatch sample 5 of the regulation bench at typical (its deck from ``signoff sim
signoff/ronboost.toml regulation --corner typ`` on commit 103426c, run by plain ngspice until it
stopped at 34.0 us) accepted 19,238 points, 588 in each 1 us period after the precharge. They
were spread as follows, counted over 28 periods.

.. list-table::
   :header-rows: 1

   * - Part of the period
     - Points
   * - the 8 ns after the rising clock edge (controller flip-flops, phases, pump drivers)
     - 238
   * - the 8 ns after the falling clock edge (comparator decision, hold latch, clock gate)
     - 141
   * - the rest, mostly 10 ns steps at the largest step allowed
     - 210

About 100 of the points after the rising edge fall between 1.0 and 2.0 ns, where the clock pin
crosses the threshold of the kit cells and every flip-flop of the controller switches, at steps
of 5 to 10 ps. These points follow from the switching of the 1.2 V kit cells at the accuracy
that ``reltol=1e-3`` asks for, not from a long settling.

Standalone, with at most five other ngspice runs on the 8 cores, the regulation bench at typical
cost 289 and 294 CPU s for its 37 us (20,723 points, 13.9 ms a point, two runs of ``signoff sim
signoff/ronboost.toml regulation --corner typ --samples 0`` on commit 103426c), within its 300.
The powerup at slow cost 789 CPU s for 89.5 us before it stopped (52,543 points, 15.0 ms a
point), so its 100 us would take about 880 CPU s against 480. In CI the same runs cost up to 56 %
more, because 18 runs share the 8 cores and their caches.

On a later machine the regulation bench at typical cost 353 CPU s alone (20,667 points, 17.1 ms
a point, the same command on commit 223e7ce), and 317 CPU s in the CI run of commit 6635331, so
a run's cost moves by a fifth with the machine and its load. That CI run gives 562 to 994 CPU s
for the powerup runs and 259 to 429 for the others, as the README's cost table lists.

The recorded attempts on the cost are the controller cut from 664 to 472 transistors, the
relaxed ``reltol`` (half the points), the precharged bench starts and the largest step raised
from 20 to 100 ns (4 %). Meeting 480 CPU s for the powerup at slow would need about half the
points or half the cost of each, which means fewer kit cells switching at each clock edge.
The row ``run_cost`` stays in ``signoff/pending``.

With the model bench and three faults
-------------------------------------

The CI run of commit 704791e added the model bench at three corners (each a regulation run of the
whole circuit beside its fit decks), the reservoir fault (the regulation bench at three corners)
and the controller and flow benches. It took 2,226 s on 8 cores, against the 30 minutes aimed at.
The spec runs took 1,571 s and the faults 636 s. Each model bench ran its fit decks and its
regulation run two at a time, so up to 11 ngspice runs shared the 8 cores, and two ngspice runs of
another job shared the machine for the first 22 minutes. The whole-circuit runs then cost 30 to
50 % more CPU time than with fewer runs beside them (the powerup at typ took 842 CPU s, against 525 at
commit ab78aed with a few other runs on the machine). Not fixed. The powerup at slow (811 CPU s at
commit ab78aed) sets the floor of the spec runs at about 13 minutes, and the faults follow the spec
runs, so the cost of a whole-circuit time point is still the lever.

The CI duration against its aim
-------------------------------

``signoff run signoff/ronboost.toml`` runs its spec check first and its planted faults after it.
In the CI run of commit 56523b1 (2,078 s, nothing else on the machine) the spec check took about
1,450 s and the faults about 610 s; the build, ``signoff run signoff/rb_pump.toml`` (9 s at
commit 985ef4f, beside two powerup runs) and ``make test`` (5 s) take the rest.

The spec check starts its 21 runs in the order of the specification's rows, eight at a time: the
powerup at three corners, the regulation bench at three corners and its 8 mismatch samples, the
noload bench, the rowline bench at three corners, then the model bench at three corners, the
controller bench (9 s) and the flow (72 s). The powerup at slow, 100 us long, is the longest
run and starts first. The model benches start last, after the mismatch samples, and the one at
fast, whose regulation deck is the longest of the three (47 us), ended the check. The faults then
run five runs on the 8 cores; the comparator fault's patched powerup at typ is the longest. The
two stages therefore last at least the powerup at slow plus the patched powerup at typ. The first
cost 811 CPU s alone (commit ab78aed), 983 with four to six other runs beside it (commit 985ef4f)
and 1,277 in the CI run of commit 704791e; the second 515 and 594 in the CI runs of commits
78a065f and 704791e. Together they take 22 to 31 minutes before anything else, so the aim of 30
minutes holds only where the runs cost close to what they cost alone. The powerup at slow cannot
be shorter: its window needs five whole pulse periods after pgood rises at 71.5 us plus 3 us,
which end at 83.5 us, and a shorter run would fail any start-up later than about 75 us, where
the startup row allows 120.

Three attempts on the duration were made at commit 985ef4f:

1. The comparator fault aimed at the regulation row, as the plan's table of faults has it, in
   place of function_typ (``fails = "spec:regulation"`` for ``fails = "spec:function_typ"`` in
   the comparator fault's entry of ``signoff/ronboost.toml``), so that the faults would end with
   the reservoir fault's regulation runs. On a copy with the fault's patch applied, ``signoff sim
   signoff/ronboost.toml regulation --corner typ --samples 0`` stopped in ngspice at 0.779 us
   ("Timestep too small", trouble with node vdd). The run's deck, rerun by plain ngspice to
   0.7794 us with every node saved, shows the controller's clock gate (sg13g2_lgcp_1, its nodes
   net3 from 0.40 to 0.43 V and int_gate from 0.19 to 0.17 V) resolving in the supply ramp at
   steps of 10 ns, the stop of the note on clock-edge stops, here in a circuit with a deliberate
   bug. A run that stops gives no value, which signoff does not count as a catch, and the
   precharged benches find their window only after dec falls, which a swapped comparator need not
   do. Not kept: the fault stays aimed at function_typ. The stop was not fixed, because it lies
   in the faulty copy and the unpatched regulation runs finish.
2. The model bench's regulation deck run only as long as the agreement needs: three whole pulse
   periods, to 31, 25.5 and 38 us at typ, slow and fast in place of the deck's 37, 28 and 47 us
   (``model::agreement_stop`` and ``agreement_periods`` in ``model/model_bench.tcl``, and
   ``write_deck`` replacing the deck's ``.param tstop``). ``signoff sim signoff/ronboost.toml
   model --corner C --samples 0`` on the changed bench ran the deck in 259, 238 and 284 CPU s at
   typ, slow and fast, against 304, 310 and 436 for the whole deck (``signoff sim
   signoff/ronboost.toml regulation --corner C --samples 0``, the same day, with up to five other
   runs on the machine), and printed ``vout_error_mv`` +2.46, -0.34 and +3.04 mV over the
   transistors' windows of 20.5 to 28.5, 20.5 to 23.5 and 20.5 to 37.5 us.
3. The powerup at typ and fast run to 70 us in place of 75 (``.param tstop={vdd < 1.1 ? 100u :
   70u}`` in ``benches/powerup.sp``). Their runs to 75 us held eight and seven whole pulse periods
   after the settling time, where five are needed; 70 us holds six. This shortens the
   comparator fault's patched run, the longest of the faults, by a fifteenth.

The CI run of commit 0eeec6b, with attempts 2 and 3 and nothing else on the machine, took 1,827 s
(30.5 minutes): the spec check 1,147 s and the faults 662 s, ``signoff run
signoff/rb_pump.toml`` 9 s. Both verdicts were SIGNOFF PASS with every fault caught. In the spec
check the path that ended last was the powerup at fast (497 CPU s), then mismatch sample 8 (372),
which started when it ended, then the model bench at fast (272 s), which started after sample 8.
signoff gives each fault's run ``-j 2`` (8 cores over 3 faults), so the reservoir fault's three
regulation runs ran two and then one: slow (274 CPU s) and then fast (382) ended the faults, 70 s
after the comparator fault's patched powerup at typ (588 CPU s for 70 us).

4. Each run on those two paths cut to its measurement's need with a little to spare, from the
   pulse edges of that CI run: the regulation deck at fast to 44 us (``vdd > 1.3 ? 44u`` in
   ``benches/regulation.sp``; its five periods end at 41.5 us, and on those waves the window of
   five periods gives ``efficiency_pct`` 26.38 against 26.23 over six, and the reservoir fault's
   ripple stays 111.79 mV over 15.5 to 40.5 us), the powerup at fast to 66 us (``vdd > 1.3 ?
   66u``; five periods end at 63.5 us) and the model bench's deck at fast to 35 us (return
   ``35e-6`` in ``model::agreement_stop``; the third period ends at 33.5 us in the transistors
   and 32.5 us in the model).

The CI run of commit ab26f79, with attempt 4 and nothing else on the machine, took 2,131 s
(35.5 minutes): the spec check 1,385 s and the faults 727 s. Both verdicts were again SIGNOFF
PASS with every fault caught, and the figures moved only where the windows changed (function at
fast -0.51 mV, regulation at fast -1.06 mV and efficiency 26.4 %). Its runs cost 3 to 40 % more
than in the run of commit 0eeec6b, though they simulated the same or less: the regulation bench
at slow 258 CPU s against 251, the powerup at slow 1,234 against 976, the rowline at slow 606
against 447, the mismatch samples 332 to 449 against 287 to 372, and the model
bench's deck at fast 372 CPU s for 35 us against 270 for 38 us. The CI duration therefore moves
by a sixth with the machine, around the aim, and the attempts take less from it than that. Not
fixed: the row ``run_cost`` stays in ``signoff/pending``. Meeting the aim on every run needs the
powerup at slow and the patched powerup at typ cheaper, which again means fewer kit cells
switching at each clock edge.

The CI run of commit 35a44d1, whose changes since ab26f79 are in documents only, gave the same
verdicts and the same ``spec/values.csv`` and took 2,138 s (spec check 1,428 s, faults 684 s;
the powerup at slow 1,282 CPU s).

A looser charge tolerance for the whole circuit
-----------------------------------------------

The regulation deck at typical, run by plain ngspice to 14 us with ``rusage all`` (its deck from
``signoff sim signoff/ronboost.toml regulation --corner typ --samples 0`` on commit 03eb996),
spent 101.6 of its 116.4 s of analysis in loading the devices, with 3.1 Newton iterations a time
point and 2,526 of 10,166 tried points rejected. The matrix solve took 2.3 s. The same deck with
one option changed at a time:

.. list-table::
   :header-rows: 1

   * - Options, otherwise as committed
     - Tried points
     - CPU s
     - Result
   * - as committed (``abstol=1e-13 chgtol=1e-16 trtol=3``)
     - 10,166
     - 116
     - ran
   * - ``chgtol=1e-15``
     - 6,084
     - 73
     - ran
   * - ``chgtol=1e-14``
     - 1,705
     - 27
     - stopped at 7.0126 us, 10.6 ns after a falling clock edge
   * - ``abstol=1e-12``
     - 10,184
     - 114
     - ran
   * - ``abstol=1e-12 chgtol=1e-14``
     - 3,434
     - 50
     - stopped at 13.0125 us
   * - ``trtol=7``
     - 7,502
     - 84
     - ran

The charge tolerance sets the steps. At 1e-16 the small nodes of the kit cells and of the
comparator hold every step short, and at 1e-15 the runs take about 40 % fewer points.

5. The whole-circuit benches run at ``chgtol=1e-15``. ``benches/ronboost_bench.inc``, which only
   the powerup, regulation, noload and rowline benches include (and so the model bench's
   regulation deck), adds after the options of ``[spice]``::

       .option chgtol=1e-15

   The block benches and the model's fit decks keep ``chgtol=1e-16``. A sign-off run of commit
   03eb996 on a clone with ``chgtol=1e-15`` in ``[spice]`` met every row in a spec check of 844 s,
   with the powerup at slow 730 CPU s and the regulation runs 183 to 280. The comparator fault's
   patched powerup at typical then stopped at 49.0077 us in the ready detector, which was mended
   (note on comparator regeneration stops, section on the ready detector), so that fault was not
   caught there. The whole sign-off run then took 1,234 s.

   The CI run of commit ff3b6db, with the mended ready detector, took 1,273 s (21 minutes; spec
   check 843 s, faults 411 s) but failed. The powerup at slow stopped at 76.0127 us, 10.7 ns after
   a falling clock edge, while the comparator decided with vfb within 3 mV of vrst in regulation
   (accepted steps growing from 0.25 to 1.95 ns before the failed one), and the reservoir fault's
   patched regulation at typical stopped at 11.0092 us, 9.2 ns after a falling edge. The deck
   of the first stop, rerun by plain ngspice to 76.02 us with every node saved from 75.95 us,
   stopped at the same time. In its last accepted step, of 1.95 ns, the outputs of rb_comparator's
   decision StrongARM rose together, out_ref from 0.45 to 0.70 V and out_fb from 0.43 to 0.67 V,
   which is the onset of regeneration of the first case in the note on comparator regeneration
   stops. The second stop was not rerun, and its cell and node are unknown beyond its time. Every
   other run met its row (regulation at typ -3.85 mV against -4.79 in the CI run of commit
   ab26f79, ripple 25.4 against 25.6 mV, efficiency 35.5 against 34.3 %, model agreement +4.38,
   +2.30 and +3.28 mV). Two stops in the 37 whole-circuit runs of one sign-off run, where the
   committed tolerance had none in the three CI runs above, show that 1e-15 lets the steps grow past the regeneration time of the
   decision StrongARM (note on comparator regeneration stops). Not kept: commit 79b9a5a removes
   the option and the ready detector's change.

6. The whole-circuit benches at ngspice's default ``trtol=7`` (commit 79b9a5a, the comparator
   of commit 03eb996 and ``chgtol=1e-16``). ``benches/ronboost_bench.inc`` added after the
   options of ``[spice]``::

       .option trtol=7

   The regulation deck at typical above took 7,502 points to 14 us against 10,166. A sign-off run
   of commit 79b9a5a on a clean clone (``signoff run signoff/ronboost.toml``, ended by hand in
   its faults, after a spec check of 945 s) cost 15 to 20 % less a run than the CI run of commit
   2c0380c below (the powerup at slow 865 against 1,017 CPU s, the mismatch samples 249 to 303
   against 309 to 370), but the powerup, regulation and rowline benches at typical all
   stopped, at 54.0082, 31.0084 and 36.0082 us, each 6 to 8 ns after a falling clock edge, where
   the comparator decides. None of the three was rerun, so their cell and node are not known
   beyond that timing, which matches the stops that ``trtol=3`` was adopted against (note on
   clock-edge stops). Not kept: commit 8fdd112 returns ``benches/ronboost_bench.inc`` to that of
   commit 03eb996.

The step control is therefore held where every CI run finished, and the CI duration stays as the
three CI runs above give it, around the 30 minutes aimed at. Both looser tolerances tried, which
saved a sixth to a quarter of the cost, let ngspice step into the comparator's regeneration, so a
shorter CI needs fewer devices evaluated at each point rather than longer steps.

The CI run of commit 2c0380c, with the circuits, benches and options of commit ab26f79 and
nothing else on the machine, took 1,756 s (29.3 minutes): the spec check 1,180 s and the faults
556 s, both verdicts SIGNOFF PASS with every fault caught and the README's figures to the digits
shown. Its powerup runs cost 9 to 18 % less than in the CI run of commit ab26f79 (at slow 1,017
CPU s against 1,234) and the comparator fault's patched powerup at typ 502 against 652, while the
regulation runs cost about the same (327 against 325 CPU s at typ). Four CI runs of the same
circuits have now taken 1,756 to 2,138 s, so the aim is met only on a machine where the
runs cost what they cost here. The row ``run_cost`` stays in ``signoff/pending``.
