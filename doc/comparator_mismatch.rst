Comparator over the mismatch samples
====================================

The loop hands over from start-up to regulation when rb_comparator raises rdy. rdy must rise at
no more than 2.45 V, below the fast corner's band, and only once Vout supports a correct decision
with one start-up edge to spare. The precharged benches of the sign-off run skip start-up, so
the hand-over is checked here over the mismatch samples of the sign-off run, outside CI.

Runs
----

Two decks drive vfb through rb_replica at the typical corner. The comparator bench
(``benches/comparator.sp``) runs through ``signoff sim signoff/ronboost.toml comparator --corner typ
--samples 8``, which draws the kit's mismatch models with seeds 1 to 8, the seeds of the
regulation_mismatch row. Its rdy threshold has 20 mV steps, but its lowest deciding Vout comes
from decisions 0.1 to 0.5 V apart, so it is only an upper bound.

The start deck (``benches/comparator_start.sp``) finds both figures more finely. Vout climbs
20 mV a period from 0.4 V to 1.6 V while vrst alternates between 1.8 V and 0.2 V, so that both
answers are checked at each level, then 5 mV a period from 1.95 V to 2.3 V with vrst at 1.8 V.
Every decision is checked, and each figure is Vout 10 ns before the decision in question. The
offset deck (``benches/comparator_offset.sp``) repeats that climb and then sweeps Vout 2 mV a
period from 80 mV below the typical target to 80 mV above, with vrst at 1.8 V. Its offset is
vrst - vfb halfway between the last decision with dec high and the first with dec low, as in the
comparator bench. The sweep is a deck of its own because it can stop ngspice, and a stop voids
every figure of its run. The offset is judged against the 25 mV of the regulation budget (offset 20 mV,
kickback 5 mV).

The comparator bench centres its offset ramp (15 mV either side) and its 20 mV steps with a
second replica held at vfb = vrst, which draws its own mismatch. In a sample the two replicas'
Vgs differ by up to tens of mV (its ``vfb_settled`` was 1.782 to 1.833 V against vrst at 1.8 V in the run below), so its ramp can miss the threshold. Its offset then has no value,
and where the steps miss too, neither has ``delay_ns``. The offset deck uses one replica and a
wider sweep, so it gives the offset of every sample that runs to its end.

No signoff configuration names these two decks, so ``benches/crossings.tcl`` writes them out with the
kit's mismatch sections and the same seeds (``.option seed=N``), and runs them in plain ngspice.
A seed draws each device in the order of the netlist, so a sample of either deck is not the
same draw of the comparator's devices as the whole-circuit sample of that seed.

The figures come from ``make comparator-mismatch`` on commit 067fd84. Seed 0 is the nominal run.
To run it again, use ``make comparator-mismatch MISMATCH_OUT=FOLDER``, which writes this file.

Results
-------

.. list-table::
   :header-rows: 1

   * - Seed
     - rdy threshold, V
     - Lowest deciding Vout, V
     - Margin, V
     - Start deck: rdy threshold, V
     - Start deck: lowest deciding Vout, V
     - Start deck: margin, V
     - Offset deck: offset, mV
     - Offset, mV
     - vfb error, mV
     - Outcome
   * - 0
     - 2.040
     - 1.049
     - 0.992
     - 2.035
     - 0.900
     - 1.135
     - 3.6
     - 3.7
     - 0.36
     - met
   * - 1
     - 2.040
     - 1.049
     - 0.992
     - 2.030
     - 0.900
     - 1.130
     - 7.7
     - no value
     - 0.24
     - met
   * - 2
     - 2.020
     - 1.049
     - 0.972
     - 2.085
     - 0.900
     - 1.185
     - 5.7
     - 1.9
     - 0.38
     - met
   * - 3
     - 2.080
     - 1.049
     - 1.032
     - 2.045
     - 0.940
     - 1.105
     - no value
     - 8.0
     - 0.31
     - sweep deck stopped: timestep too small at 30.1158 us, node vout; the offset has no value
   * - 4
     - 2.020
     - 1.049
     - 0.972
     - 2.060
     - 0.900
     - 1.160
     - 5.3
     - no value
     - 0.36
     - met
   * - 5
     - 1.980
     - 1.049
     - 0.932
     - 1.960
     - 0.860
     - 1.100
     - 1.5
     - 1.2
     - 0.35
     - met
   * - 6
     - 2.060
     - 1.049
     - 1.012
     - 2.010
     - 0.860
     - 1.150
     - 6.8
     - 5.7
     - 0.45
     - met
   * - 7
     - 2.080
     - 1.049
     - 1.032
     - 2.015
     - 0.900
     - 1.115
     - 2.5
     - 3.0
     - 0.32
     - met
   * - 8
     - 1.980
     - 1.049
     - 0.932
     - 2.010
     - 0.900
     - 1.110
     - 8.7
     - no value
     - 0.50
     - met

Over the 8 samples rdy rose at 2.085 V at most, against 2.45 V,
and at least 0.932 V above the lowest Vout that decided correctly.
The offset deck gave a mean offset of 5.4 mV over 7 samples, with a standard deviation of 2.7 mV.
1 of 9 runs missed a check or did not finish, as the table says.
