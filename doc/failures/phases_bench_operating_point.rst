Phases bench stops at its operating point at typical
====================================================

With the rebuilt pump drive as its load, the phases bench at the typical corner stopped before
its first time point. Gmin and source stepping failed, and the transient operating point ended
with "Timestep too small", trouble with node vdd_phase (``signoff sim signoff/ronboost.toml
phases --corner typ --samples 0 -j 1`` on commit 103426c, with the extracted rb_pump and with
``--schematic`` alike, and the typical case of ``make crossings`` on commit 9d684bd). The same
bench ran at the slow and fast corners and at the three crossings.

Cause
-----

The bench held vout at the target through 1 kOhm from the first instant, while the supplies of
rb_phases and rb_pump started at 0 V. The 2.70 V then fell across both stages of each pump slice
in series: the output PMOS in the n-well on vout, the stage-2 NMOS pair in its isolated p-well on
midr, the stage-1 output PMOS in the n-well on midr and the stage-1 NMOS pair on vdd. Every
device of that chain is off or nearly so, and its junctions are reverse-biased, so the nodes
between vout and the pump's supply (tr1a, tr1b, mr1a, mr1b, gr1a, gr1b, midr, tr2a, tr2b, mr2a,
mr2b, gr2a and gr2b, and the same nodes of the boost slice) were set by leakage alone.

The cause was bisected on copies of the deck that signoff writes for ``--schematic`` at typical,
cut to 20 ns, run with plain ngspice and kept outside the project. The table gives how each
operating point ended.

.. list-table::
   :header-rows: 1

   * - Deck
     - Operating point
   * - as written
     - gmin and source stepping fail, the transient fallback stops at vdd_phase
   * - rb_pump removed
     - converges by gmin stepping
   * - rb_pump alone, phase inputs at 0 V, vout held as in the bench
     - gmin and source stepping fail, the transient fallback converges
   * - regulation slice alone, or boost slice alone
     - stops
   * - stage 1 of both slices alone, or stage 2 alone
     - converges by gmin stepping
   * - regulation slice alone, less any one of its stage-1 NMOS pair, stage-1 output PMOS,
       stage-2 NMOS pair or stage-2 output PMOS
     - converges by gmin stepping
   * - regulation slice alone, less its flying capacitors
     - stops
   * - 1 TOhm to ground on every inner node of rb_pump
     - converges by gmin stepping
   * - the same on the nodes of one slice alone
     - stops
   * - the same on the boost slice and on both stages of the regulation slice
     - converges by gmin stepping
   * - the same on the boost slice and on one stage of the regulation slice
     - stops
   * - vout held at 0 V
     - converges by gmin stepping
   * - vout held at 0.6, 1.2, 1.8, 2.2, 2.4, 2.56 or 2.83 V
     - stops
   * - vout's hold ramped from 0 V with the supplies
     - converges by gmin stepping
   * - logic supply ramped from 0 V, vout held
     - gmin and source stepping fail, the transient fallback converges
   * - vout's hold and the logic supply both ramped from 0 V
     - converges at the first solve

No single node or device carries the fault. It needs the whole path from vdd to vout through both
stages and a held vout. With 1 pS to ground on every inner node of rb_pump, the 2.70 V divides
along that path (in the regulation slice tr1a and tr1b at 0.20 V, midr at 1.68 V, tr2a and tr2b
at 1.88 V, mr2a and mr2b at 2.24 V), with each cross-coupled pair balanced at its midpoint.
Without those shunts, dynamic gmin stepping converges down to 1e-12 S and fails at its last step,
which removes the added conductance. Source stepping stalls at 4.2 % of the sources, and the
transient fallback ends in a NaN solution. With ``set ngdebug`` the log reports "non-convergence,
node vdd_phase is nan", and vdd_phase is named only because it is the first node that ngspice
checks. Removing the four coupling capacitors of the switch gates, which changes nothing at DC,
also let it converge, so this state lies at the edge of what Newton can reach, and which corner
converged was chance. Before the fix the slow corner reached its starting point only through the
transient fallback and the fast corner through gmin stepping.

Fix
---

Every source of the bench now starts at 0 V. vout's hold ramps from 0 V to the target with the
supplies, from 0 to 1 us, and so do the logic supply and the regulation slice's enable, which were
up from the first instant. The operating point is then the state with every node at 0 V, which
ngspice takes at its first solve, with no gmin or source stepping, at every corner and crossing.
vout is at the target before rst_n is released at 1.2 us and the measurements start at 1.3 us.
rb_phases and rb_pump are unchanged.

Note that the pump's middle rails are pumped up from 0 V during the measurement window. In a copy
of the typical deck that measured the pump's nodes, midr rose from 0.55 V at 1.45 us to 1.79 V at
12.45 us, and the coupled switch gates had come to their normal levels by 12.45 us, one at its
rail and the other 0.85 to 1.05 V below it. The pump's state reaches rb_phases only through the
load on its outputs.

The figures come from ``signoff sim signoff/ronboost.toml phases --corner C --samples 0 -j 1``
with the extracted rb_pump, before the fix on commit 103426c and after it on commit fd5a643. Both
switch-phase pairs are low together (``lowr``, ``lowb``) only within the dead times, far from the
400 and 300 ns at which ``frozen`` is set.

.. list-table::
   :header-rows: 1

   * - Corner
     - Commit
     - Operating point
     - ``dead_min_ns``
     - ``dead_max_ns``
     - ``runt_ns``
     - ``frozen``
     - ``lowr``, ``lowb``
     - ``iphases_na``
   * - typ
     - 103426c
     - stopped
     - no value
     - no value
     - no value
     - no value
     - no value
     - no value
   * - typ
     - fd5a643
     - first solve
     - 2.714
     - 2.720
     - 997.27
     - 0
     - 21.7, 16.3 ns
     - 80.75
   * - slow
     - 103426c
     - transient fallback
     - 4.156
     - 4.163
     - 995.83
     - 0
     - 33.3, 25.0 ns
     - 65.77
   * - slow
     - fd5a643
     - first solve
     - 4.155
     - 4.163
     - 995.83
     - 0
     - 33.3, 25.0 ns
     - 65.68
   * - fast
     - 103426c
     - gmin stepping
     - 1.946
     - 1.948
     - 998.05
     - 0
     - 15.6, 11.7 ns
     - 142.77
   * - fast
     - fd5a643
     - first solve
     - 1.946
     - 1.948
     - 998.05
     - 0
     - 15.6, 11.7 ns
     - 142.80

Each run took 25 to 30 s of ngspice analysis time. The slow and fast figures moved by less than
0.2 % once the bench started from 0 V. ``make crossings`` on commit fd5a643 ran all four cases
with the operating point at the first solve, and every phases check was met, typical included
(``dead_min_ns`` 2.713, ``runt_ns`` 997.3, ``frozen`` 0, see ``doc/crossings.rst``).
