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

The decks of these attempts were not kept in the repository, so the lines below are written again
from the descriptions against ``circuits/rb_pump.spice`` of commit 1220c81, for stage 1 of the
regulation slice. The other three stages take the same lines with their own nodes (``tr2``,
``mr2``, ``gr2`` on midr and vout, and ``tb1``, ``tb2`` of the boost slice on vdd, midb and
vout). They were not rerun in this form.

In attempt 1 the bulk of ``Mr1n1`` and ``Mr1n2`` moves from vdd to ``pwr1``, and the bulk of
``Mr1ca``, ``Mr1ga``, ``Mr1cb``, ``Mr1gb``, ``Mhr1a``, ``Mhr1b``, ``Mkr1a`` and ``Mkr1b`` from
midr to ``nwr1``, and these lines are added::

   Mwr1a nwr1 tr1b tr1a nwr1 sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
   Mwr1b nwr1 tr1a tr1b nwr1 sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
   Mpr1a pwr1 tr1b tr1a pwr1 sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
   Mpr1b pwr1 tr1a tr1b pwr1 sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

Attempt 2 adds::

   Mvr1 nwr1 midr vdd nwr1 sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

Attempt 3 gives ``Mwr1a`` and ``Mwr1b`` ``w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u
ps=0.98u`` and adds::

   Mlr1a vdd vdd tr1a pwr1 sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
   Mlr1b vdd vdd tr1b pwr1 sg13_hv_nmos w=0.5u l=0.45u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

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
n-well to vss (an ideal element, as a test only, ``cwr1 nwr1 0 100f`` in stage 1) brought attempt 2 to 0.250 V. Weakening the pairs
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

Isolated p-wells at start-up
----------------------------

Each stage's NMOS pair sits in an isolated p-well on the stage's lower rail, and the well's
nBuLay and n-well ring are shared with the stage's PMOS on the upper rail (``proc stage`` in
``layout/rb_pump.tcl``). While the upper rail is below the lower one at start-up, the p-well to
nBuLay junction conducts, and in silicon it is the base-emitter junction of a vertical pnp into
the substrate. The kit models the junction in its isolbox diode, but neither the schematic nor
the extracted core holds it.

The drawn sizes are an nBuLay of 10.67 x 16.87 um in the regulation slice and 10.67 x 20.12 um
in the boost slice, and a p-well of 6.02 x 2.9 um and 6.02 x 3.65 um. The kit's isolbox was
placed beside the schematic pump in the pump bench with those sizes, one for each stage, with a
0 V source in series to read its current::

   vwr1 vdd_pump wellr1 dc 0
   xisor1 wellr1 xpump.midr 0 isolbox w=10.67u l=16.87u aw=17.46p pw=17.84u
   vwr2 xpump.midr wellr2 dc 0
   xisor2 wellr2 vout 0 isolbox w=10.67u l=16.87u aw=17.46p pw=17.84u
   vwb1 vdd_pump wellb1 dc 0
   xisob1 wellb1 xpump.midb 0 isolbox w=10.67u l=20.12u aw=21.97p pw=19.34u
   vwb2 xpump.midb wellb2 dc 0
   xisob2 wellb2 vout 0 isolbox w=10.67u l=20.12u aw=21.97p pw=19.34u

With these lines the pump bench stopped in ngspice, so no charge through the junctions could be
measured. The stops were bisected with ``signoff sim signoff/ronboost.toml pump --corner C
--samples 0 --schematic`` on the bench of commit 9497f5e with the lines above added.

.. list-table::
   :header-rows: 1

   * - isolbox placed
     - Corner
     - Outcome
   * - all four
     - typ
     - stops at 9.50445 us, trouble with node vdd_pump
   * - regulation stage 1 alone, regulation stage 2 alone
     - typ
     - each runs to its end
   * - boost stage 1 alone
     - typ
     - stops at 8.50384 us, trouble with the branch of vwb1
   * - boost stage 2 alone
     - typ
     - stops at 5.50199 us, trouble with node vdd_pump
   * - both regulation stages
     - typ, slow, fast
     - stops at 9.50333, 0.969 and 10.5034 us
   * - boost stage 1 alone, its p-well junction (dpwdnw) only, one element left out
     - typ
     - without dinner, dinneredge or the three reverse diodes it stops at 6.504 us, and
       without dincaparea it runs to its end

Every stop lies a few nanoseconds after a rising clock edge, or in the supply ramp, while the
p-well is forward-biased into its nBuLay. The element that stops the run is dincaparea, the
junction's capacitance, whose diode has a saturation current of 1e-25 A and no series
resistance, where the forward elements of the same junction carry 50 and 500 kOhm. The kit's
model states that it is made for reverse bias. The pump bench therefore takes each p-well's
forward bias from the stage rails (``pwell_fwd_ramp_v`` over the supply ramp,
``pwell_fwd_start_v`` from 3.2 to 10 us and ``pwell_fwd_after_v`` from 10 to 52 us, the largest
of the four wells), with no isolbox placed. The figures come from ``signoff sim
signoff/ronboost.toml pump --corner C --samples 0 --schematic`` on commit 9497f5e, and the bench's
other figures are unchanged by it.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - pwell_fwd_ramp_v (0.1 to 3.2 us)
     - 0.673 V
     - 0.662 V
     - 0.728 V
   * - pwell_fwd_start_v (3.2 to 10 us)
     - 0.832 V
     - 0.787 V
     - 0.944 V
   * - pwell_fwd_after_v (10 to 52 us)
     - 0.599 V
     - 0.561 V
     - 0.516 V

Every p-well junction is forward-biased well past the 0.3 V of the junction rule in the first
start-up edges, and still by 0.5 to 0.6 V while the bench carries vout to the target. The charge
that it injects into the substrate is not measured. The fix is to tie each nBuLay ring to its
pair's own lower rail, apart from the PMOS n-well, so the p-well junction can no longer be
forward-biased. It has not yet been attempted.

Frozen slice
------------

A slice can stay frozen for milliseconds, as the boost slice does in plain regulation. Its
switch gates are then held only by their coupling caps (96 fF in the regulation slice and
150 fF in the boost slice), which leak toward the upper rail, so the next edge starts as the
uncharged first start-up edge does. The frozen-slice bench (``benches/pump_frozen.sp``) sets
that state: the supplies ramp up, the bench holds every gate and m node at its upper rail, each
top plate on the rail that its last phase left it on and the rails at the target through
1 kOhm, lets go at 3 us, and fires one boost edge at 3.5 us. An operating point with the
supplies up, which ``.ic`` would need, does not converge at slow. The bench places the four
isolbox of the lines above, which stay reverse-biased here.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - frozen_junction_fwd_v, over the edge
     - 0.869 V
     - 0.797 V
     - 0.904 V
   * - frozen_well_charge_pc
     - 0.0026 pC
     - 0.00005 pC
     - 0.0137 pC
   * - frozen_isolbox_fwd_v
     - -0.594 V (reverse)
     - -0.765 V (reverse)
     - -0.427 V (reverse)

The figures come from ``signoff sim signoff/ronboost.toml pump_frozen --corner C --samples 0
--schematic`` on commit 9497f5e. The edge after a long freeze forward-biases a switch
junction by as much as the first start-up edge. The fix is a static latch on each switch gate,
so that a frozen slice keeps its gates where its last phase left them. It has not yet been
attempted.

Status
------

Not fixed. The three attempts are recorded here, and the circuit keeps its wells on the stage
rails. The p-well junctions and the frozen slice are measured only, and their fixes are not yet
attempted. Attempt 3 meets the junction rule but slows the start, costs 28 devices and a well node and
a p-well node for every stage, and lowers the efficiency that the bench measures at slow. A start
path for the rails that does not depend on the junctions would be needed before it can be drawn.
