Controller current over its budget
==================================

The controller's budget is 100 nA from vdd at the typical corner and 330 nA at the fast corner,
taken as ``ctrl_vdd_na`` from the ctrl bench over 20 regulation periods with four high decisions,
in which the clock gate is open in 8. The synchronous controller misses both limits, although
every sequence count of the bench is right at all three corners. These figures come from
``signoff sim signoff/ronboost.toml ctrl --corner CORNER`` and
``signoff sim signoff/ronboost.toml ctrl_clock --corner CORNER`` at commit 583e7d8, one corner a
run, with the bench's largest step of 10 ns. No run stopped in ngspice.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - ``ctrl_vdd_na``, 20 periods with 4 high decisions
     - 177.2
     - 140.3
     - 474.4
   * - ``ctrl_idle_na``, gate closed
     - 24.4
     - 11.0
     - 266.6
   * - ``ctrl_high_fc``, each high decision with its clear
     - 764
     - 647
     - 1039
   * - ``clock_open_fc``, gate and eight flip-flops, one open period
     - 185.1
     - 157.7
     - 246.6
   * - ``clock_closed_na``, gate and eight flip-flops, gate closed
     - 20.6
     - 10.3
     - 158.5
   * - ``clock_floor_na``, gate and eight flip-flops, open in 8 of 20 periods
     - 94.7
     - 73.4
     - 257.1

The controller is 462 transistors (``ctrl_transistors``), against about 400 in the plan. The
controller it replaces, 472 transistors with a rippled period counter, gave 158.5 nA at typical
on the bench of commit a49fb4e and 473.5 nA at fast in the earlier version of this note.

Cause
-----

Most of the current is the clock, not leakage. The ctrl_clock bench runs the clock gate with
eight sg13g2_dfrbpq_1 that hold their data. Each open period costs 185 fC at typical and 247 fC
at fast, and the closed gate still draws 20.6 nA and 158 nA, because its latch sees every clock
edge and the cells leak. With the gate open in 8 of 20 periods these cells alone take 94.7 nA at
typical and 257 nA at fast. That leaves 5 nA at typical for all next-state logic, its leakage
and its switching, so no next-state logic can meet the typical limit. At fast it leaves 73 nA,
while the closed-gate current of the whole controller is already 108 nA above that of the clock
cells. In one design on one gated clock every flip-flop is clocked in every open period, where
the rippled counter clocked its upper stages only on a carry, so the typical figure rose from
158.5 to 177.2 nA.

The 8 open periods cannot be cut while the count tracks the run of high decisions. A high
decision opens the gate to move sr, and the next low one must open it again to clear the count.

Fix
---

The controller is now one synchronous design. Every flip-flop runs from the sg13g2_lgcp_1
output and resets from rst_n alone, and rtl/synth.tcl stops if a flip-flop is clocked or reset
from any other net. Its five-bit count is a shift register with one nonlinear feedback bit, so
that the count to 32 needs no adder. It serves the run for full strength, the arming of pgood
and the 32-period fall. The netlist is mapped for area.

The current limits are still not met, and they cannot be met while every flip-flop is clocked
each time the gate opens. Meeting them needs a budget that starts from the measured clock floor
(about 95 nA at typical and 257 nA at fast for this sequence), or a plan that clocks fewer
flip-flops in a regulation period than all eight. The fast-corner current is carried by the
efficiency row at fast.

Attempts
--------

Three controllers have been built and measured on the ctrl bench at typical, none under the
100 nA limit. The limit stays unmet and is listed in ``signoff/pending`` with the best figure.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Transistors
     - ``ctrl_vdd_na`` typ
     - fast
     - Run
   * - three clock gates and a synchronous five-bit counter
     - 664
     - 186
     - not run
     - ctrl bench on the first synthesis, before commit 73324b4
   * - one clock gate, two-bit Gray run counter, rippled three-bit period counter
     - 472
     - 158.6
     - 473.5
     - ctrl bench at commit 73324b4
   * - one synchronous design on one gated clock, shared shift-register count
     - 462
     - 177.2
     - 474.4
     - ``signoff sim signoff/ronboost.toml ctrl`` at commit 583e7d8

The second is the lowest figure, but its counter stages and pgood were clocked by flip-flop
outputs, which the stock flow cannot time (review finding R4), so the third is the one built.
