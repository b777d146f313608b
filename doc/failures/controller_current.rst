Controller current over its budget
==================================

The controller's budget is 100 nA from vdd at the typical corner. The ctrl bench
(``benches/ctrl.sp``) printed these figures on the controller as committed, at typical and fast
with a largest step of 20 ns and at slow with 10 ns:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - ``ctrl_vdd_na``, 20 periods with 4 high decisions
     - 158.6
     - 121.8
     - 473.5
   * - ``ctrl_idle_na``, no high decision
     - 60.5
     - 41.2
     - 329.3
   * - ``ctrl_sparse_na``, one high decision in eight periods
     - 121.8
     - 91.6
     - 419.4

The first synthesis, with three clock gates and a synchronous five-bit counter, was 664
transistors and drew 186 nA at typical.

Cause
-----

Most of the idle current is leakage of the 1.2 V cells, not clocking. It barely changed when two
of the three clock gates were removed, and it rises to 329 nA at 70 C. Each high decision then
costs about 0.5 pC, because a change of dec ripples through the next-state logic.

Fix
---

The controller now has one clock gate, a two-bit Gray run counter and a rippled three-bit period
counter, 472 transistors in 39 cells. This brought the typical figure from 186 nA to 159 nA.
Getting under 100 nA needs fewer transistors, which means a simpler filter for pgood, and is
still open. The fast-corner leakage is carried by the efficiency row at fast.
