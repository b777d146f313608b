Comparator over the mismatch samples
====================================

The loop hands over from start-up to regulation when rb_comparator raises rdy. rdy must rise at
no more than 2.45 V, below the fast corner's band, and only once Vout supports a correct decision
with one start-up edge to spare. The precharged benches of the sign-off run skip start-up, so
the hand-over is checked here over the 8 mismatch samples at the typical corner, outside CI.

Runs
----

``make comparator-mismatch`` runs ``signoff run crossings/comparator_mismatch.toml``, which
simulates three decks over the samples with signoff's own fixed seeds and judges each figure
against its row. All three drive vfb through rb_replica.

- The comparator bench (``benches/comparator.sp``) gives rdy's threshold in 20 mV steps. Its
  lowest deciding Vout comes from decisions 0.1 to 0.5 V apart, so it is only an upper bound.
  It centres its offset ramp (15 mV either side) on a second replica, whose own mismatch can
  put the threshold outside the ramp, so its offset may have no value in a sample and is not
  judged here.
- The start deck (``benches/comparator_start.sp``) finds both figures more finely. Vout climbs
  20 mV a period from 0.4 V to 1.6 V while vrst alternates between 1.8 V and 0.2 V, so that both
  answers are checked at each level, then 5 mV a period from 1.95 V to 2.3 V with vrst at
  1.8 V. Every decision is checked, and each figure is Vout 10 ns before the decision.
- The offset deck (``benches/comparator_offset.sp``) repeats that climb and then sweeps Vout
  2 mV a period from 80 mV below the typical target to 80 mV above, with vrst at 1.8 V. Its
  offset is vrst - vfb halfway between the last decision with dec high and the first with dec
  low. The offset is held to the 25 mV of the regulation budget (offset 20 mV, kickback 5 mV)
  in every sample, and to 20 mV as the mean with three standard deviations.

A sample whose run stops in ngspice has no figures, and signoff fails its rows. The runs are
in ``build/comparator_mismatch`` (``MISMATCH_OUT``), one folder a deck and sample.

Results
-------

The tables below are signoff's ``spec/table.md`` and ``spec/values.csv`` from ``make comparator-mismatch``
on commit b68ca87, as they were written. signoff's verdict was ``SIGNOFF OPEN comparator_mismatch (not signed off): 1 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults``. This section is
written by ``make comparator-mismatch``.

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | Vout at which rdy rises, comparator bench | at most 2.45 | 2.0803 | V | typ sample 3 | 1.9804 | 2.0803 | met on the schematic |
   | Vout at which rdy rises, start deck in 5 mV steps | at most 2.45 | 2.085 | V | typ sample 2 | 1.96 | 2.085 | met on the schematic |
   | Lowest Vout above which every decision is correct, comparator bench (an upper bound) | at most 2.45 | 1.0486 | V | typ sample 1 | 1.0486 | 1.0486 | met on the schematic |
   | Lowest Vout above which every decision is correct, start deck in 20 mV steps | at most 2.45 | 0.93999 | V | typ sample 3 | 0.85999 | 0.93999 | met on the schematic |
   | rdy's threshold above the lowest deciding Vout, comparator bench | at least 0 | 0.93181 | V | typ sample 8 | 0.93181 | 1.0317 | met on the schematic |
   | rdy's threshold above the lowest deciding Vout, start deck | at least 0 | 1.1 | V | typ sample 5 | 1.1 | 1.185 | met on the schematic |
   | Wrong-decision flag at the end of the start deck (0 correct, 1 wrong) | at most 0.5 | 0 |  | typ sample 1 | 0 | 0 | met on the schematic |
   | Offset from the 2 mV sweep across the target (offset 20 mV and kickback 5 mV of the regulation budget) | at least -25, at most 25 |  | mV |  |  |  | not measured |
   | Offset mean with three standard deviations (offset budget of the regulation row) | at least -20, at most 20 |  | mV |  |  |  | not measured |
   | dec at the start of the offset sweep, which must be high | at least 0.6 |  | V |  |  |  | not measured |
   | vfb off its settled value at each decision | at most 5 | 0.50202 | mV | typ sample 8 | 0.23894 | 0.50202 | met on the schematic |

Figures of each case
--------------------

::

   row,where,value,unit,netlist
   rdy_threshold,typ sample 1,2.040327,V,schematic
   rdy_threshold,typ sample 2,2.020288,V,schematic
   rdy_threshold,typ sample 3,2.080283,V,schematic
   rdy_threshold,typ sample 4,2.02033,V,schematic
   rdy_threshold,typ sample 5,1.980372,V,schematic
   rdy_threshold,typ sample 6,2.060309,V,schematic
   rdy_threshold,typ sample 7,2.080278,V,schematic
   rdy_threshold,typ sample 8,1.980367,V,schematic
   rdy_threshold_start,typ sample 1,2.029995,V,schematic
   rdy_threshold_start,typ sample 2,2.084995,V,schematic
   rdy_threshold_start,typ sample 3,2.044994,V,schematic
   rdy_threshold_start,typ sample 4,2.059994,V,schematic
   rdy_threshold_start,typ sample 5,1.959994,V,schematic
   rdy_threshold_start,typ sample 6,2.009994,V,schematic
   rdy_threshold_start,typ sample 7,2.014994,V,schematic
   rdy_threshold_start,typ sample 8,2.009994,V,schematic
   lowest_deciding_vout,typ sample 1,1.048558,V,schematic
   lowest_deciding_vout,typ sample 2,1.048558,V,schematic
   lowest_deciding_vout,typ sample 3,1.048558,V,schematic
   lowest_deciding_vout,typ sample 4,1.048558,V,schematic
   lowest_deciding_vout,typ sample 5,1.048558,V,schematic
   lowest_deciding_vout,typ sample 6,1.048558,V,schematic
   lowest_deciding_vout,typ sample 7,1.048558,V,schematic
   lowest_deciding_vout,typ sample 8,1.048558,V,schematic
   lowest_deciding_vout_start,typ sample 1,0.8999867,V,schematic
   lowest_deciding_vout_start,typ sample 2,0.8999865,V,schematic
   lowest_deciding_vout_start,typ sample 3,0.9399861,V,schematic
   lowest_deciding_vout_start,typ sample 4,0.8999861,V,schematic
   lowest_deciding_vout_start,typ sample 5,0.859986,V,schematic
   lowest_deciding_vout_start,typ sample 6,0.8599861,V,schematic
   lowest_deciding_vout_start,typ sample 7,0.8999862,V,schematic
   lowest_deciding_vout_start,typ sample 8,0.8999862,V,schematic
   rdy_margin,typ sample 1,0.991769,V,schematic
   rdy_margin,typ sample 2,0.97173,V,schematic
   rdy_margin,typ sample 3,1.03172,V,schematic
   rdy_margin,typ sample 4,0.971772,V,schematic
   rdy_margin,typ sample 5,0.931814,V,schematic
   rdy_margin,typ sample 6,1.01175,V,schematic
   rdy_margin,typ sample 7,1.03172,V,schematic
   rdy_margin,typ sample 8,0.931809,V,schematic
   rdy_margin_start,typ sample 1,1.13001,V,schematic
   rdy_margin_start,typ sample 2,1.18501,V,schematic
   rdy_margin_start,typ sample 3,1.10501,V,schematic
   rdy_margin_start,typ sample 4,1.16001,V,schematic
   rdy_margin_start,typ sample 5,1.10001,V,schematic
   rdy_margin_start,typ sample 6,1.15001,V,schematic
   rdy_margin_start,typ sample 7,1.11501,V,schematic
   rdy_margin_start,typ sample 8,1.11001,V,schematic
   last_decision_wrong,typ sample 1,0.0,,schematic
   last_decision_wrong,typ sample 2,0.0,,schematic
   last_decision_wrong,typ sample 3,0.0,,schematic
   last_decision_wrong,typ sample 4,0.0,,schematic
   last_decision_wrong,typ sample 5,0.0,,schematic
   last_decision_wrong,typ sample 6,0.0,,schematic
   last_decision_wrong,typ sample 7,0.0,,schematic
   last_decision_wrong,typ sample 8,0.0,,schematic
   vfb_error,typ sample 1,0.238944,mV,schematic
   vfb_error,typ sample 2,0.384748,mV,schematic
   vfb_error,typ sample 3,0.31484,mV,schematic
   vfb_error,typ sample 4,0.355212,mV,schematic
   vfb_error,typ sample 5,0.34696,mV,schematic
   vfb_error,typ sample 6,0.449212,mV,schematic
   vfb_error,typ sample 7,0.321787,mV,schematic
   vfb_error,typ sample 8,0.502024,mV,schematic
