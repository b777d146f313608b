Pump switch junctions forward-biased in the first start-up edges
================================================================

In regulation and at full strength every switch junction of rb_pump stays within the 0.3 V of the
junction rule. In the first start-up edges it does not. The pump bench
(``signoff sim signoff/ronboost.toml pump --corner C --samples 0 --schematic`` on commit 1220c81)
gives these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - junction_fwd_start_v (3.2 to 10 us)
     - 0.900 V
     - 0.866 V
     - 0.912 V
   * - well_charge_start_pc
     - 0.024 pC
     - 0.011 pC
     - 1.133 pC
   * - junction_fwd_reg_v
     - 0.127 V
     - 0.195 V
     - 0.162 V
   * - junction_fwd_full_v
     - 0.064 V
     - 0.036 V
     - 0.103 V

Cause
-----

While vout and the middle rails are still below about vdd plus a threshold, three things
forward-bias junctions. The figures below are the largest at typical in the bench's start-up
window, taken from every junction of every switch device.

.. list-table::
   :header-rows: 1

   * - Junction
     - Largest forward bias
     - Why
   * - drains of the stage 2 gate clamps (``gr2a``, ``gb2a``) into the n-well on vout
     - 0.90 V, first edge
     - The reset state leaves the a gates low with vout near 0 V, so their coupling caps hold no
       charge. The first edge lifts them 0.96 V above vout.
   * - nmos drains below their isolated p-wells, stage 2 and stage 1
     - 0.68 to 0.72 V and 0.61 to 0.66 V
     - The rising plate is held at its low upper rail by its own output path, so it cannot lift the
       cross-coupled nmos gate a threshold above the falling plate in time.
   * - pmos drains of the plates above the n-well on vout
     - 0.48 to 0.49 V
     - The n-well sits on a rail that is still below the plates.

The bench stops measuring at 10 us, where it starts to carry vout. From 10 to 18 us the same
kind of bias reaches 0.59 V at typical, 0.70 V at slow and 0.50 V at fast (stage 1 and stage 2
nmos of the boost slice).

Attempts
--------

Each attempt replaced rb_pump in the decks that the bench command above writes, and ran them by
plain ngspice. The forward bias was taken from every junction of every switch device against its
own well node, in the bench's windows and from 10 to 18 us. None of the attempts was drawn.

1. Each stage's pmos n-well on a node of its own, kept at the higher plate by a cross-coupled pair
   of 0.5/0.4 um pmos gated by the opposite plates, and each isolated p-well on a node of its
   own, kept at the lower plate by a cross-coupled pair of 0.5/0.45 um nmos.
2. As 1, plus a 0.5/0.4 um pmos from vdd to each n-well, gated by the stage's upper rail, so that
   the wells stand at vdd before the first edge while that rail is a threshold below vdd.
3. As 2, with the n-well pairs weakened to 0.15/2 um, plus a diode-connected 0.5/0.45 um nmos from
   each stage's lower rail to each of its plates.

At typical the first two attempts give the following.

.. list-table::
   :header-rows: 1

   * - Figure, typ
     - 1220c81
     - Attempt 1
     - Attempt 2
   * - start-up, 3.2 to 10 us
     - 0.900 V
     - 0.373 V, clamp drain ``gb2a``, first edge
     - 0.306 V, the new pmos's vdd junction
   * - regulation, 18.2 to 42 us
     - 0.127 V
     - 0.120 V
     - not run
   * - q_reg_pc
     - 0.820
     - 0.813
     - not run
   * - pump_eff_pct
     - 72.74
     - 72.29
     - not run
   * - vout at 10 us
     - 0.825 V
     - 0.724 V
     - 0.814 V

In attempt 1 the cross-coupled pairs tie each n-well to the falling plate for part of every edge,
so the well sags, and the stage 2 gates still start uncharged. Attempt 2 holds the gates below
the wells but its own vdd junction conducts while the wells sag. A 100 fF capacitor from each
n-well to vss (an ideal element, as a test only) brought attempt 2 to 0.250 V. Weakening the pairs
(attempt 3 without the diodes) removed the sag, but at slow stage 1 then started from its plates
held a threshold below vdd, and the start-up bias rose to 0.389 V there. The diodes of attempt 3
fix that.

Attempt 3 meets the junction rule in every window at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ, 1220c81
     - typ, 3
     - slow, 1220c81
     - slow, 3
     - fast, 1220c81
     - fast, 3
   * - start-up, 3.2 to 10 us
     - 0.900 V
     - 0.175 V
     - 0.866 V
     - 0.183 V
     - 0.912 V
     - 0.167 V
   * - start-up, 10 to 18 us
     - 0.593 V
     - 0.184 V
     - 0.696 V
     - 0.211 V
     - 0.499 V
     - 0.179 V
   * - regulation, 18.2 to 42 us
     - 0.127 V
     - 0.107 V
     - 0.195 V
     - 0.254 V
     - 0.162 V
     - 0.113 V
   * - full strength, 42.2 to 47 us
     - 0.064 V
     - 0.079 V
     - 0.036 V
     - 0.120 V
     - 0.103 V
     - 0.077 V
   * - q_reg_pc
     - 0.820
     - 0.816
     - 0.386
     - 0.320
     - 1.157
     - 1.154
   * - i_both_ua
     - 1.860
     - 1.863
     - 0.778
     - 0.778
     - 2.728
     - 2.714
   * - pump_eff_pct (19 to 22 us)
     - 72.74
     - 72.58
     - 79.23
     - 65.89
     - 63.20
     - 63.14
   * - efficiency, 29 to 32 us
     - 71.08
     - 70.97
     - 80.65
     - 80.15
     - 61.54
     - 61.49
   * - vout at 10 us
     - 0.825 V
     - 0.657 V
     - 0.599 V
     - 0.423 V
     - 1.047 V
     - 0.909 V

It misses at slow. Without the junctions the stages have no strong path while the rails are low.
The stage 1 plates rest a threshold below vdd, and the stage 2 cross-coupled pmos sees only about
0.7 V between its plates, so vout climbs more slowly. At slow the middle rail is then still
settling when the bench takes its regulation figures from 19 to 22 us, and ``q_reg_pc`` falls from
0.386 to 0.320 pC and ``pump_eff_pct`` from 79.2 to 65.9 %. Later in the same run, from 29 to
32 us, the regulation slice moves 0.472 pC against 0.474 and its efficiency is 80.2 % against
80.6 %, so steady regulation is hardly changed. The well charge and the effect on the whole
circuit's start-up time were not measured.

Status
------

Not fixed. The three attempts are recorded here, and the circuit keeps its wells on the stage
rails. Attempt 3 meets the junction rule but slows the start, costs 28 devices and a well node and
a p-well node for every stage, and lowers the efficiency that the bench measures at slow. A start
path for the rails that does not depend on the junctions would be needed before it can be drawn.
