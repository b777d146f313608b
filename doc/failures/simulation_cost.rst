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
