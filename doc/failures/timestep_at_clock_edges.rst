ngspice stops at a clock edge
=============================

The first whole-circuit runs stopped at a rising clock edge with "Timestep too small ... trouble
with node vdd", so no figure came out. In the first CI run, 5 of the 15 powerup, regulation and
noload runs stopped this way, each at an edge between 31.5 and 44.5 us. The blocks' own benches ran to the end.

Cause
-----

The stop is numerical and not a fault of the circuit. Up to the stop, vdd stayed between 1.199 and
1.200 V, and no device was outside its range. The same run stops at the same edge every time, and
a restart from the saved node voltages passed that edge. In the one run that saved every node,
the last accepted time point lies one floating-point step before the clock's breakpoint, so the
next step is a few attoseconds long, and Newton's method does not converge on a step that short.

These changes did not help: 20 pF of decoupling on vdd, a largest step of 100 ns, 20 ns or 10 ns,
rshunt, a larger gmin, a looser vntol or abstol, a clock built without breakpoints, a clock
shifted by a quarter period, and integration of order 1.

Fix
---

``minbreak=1e-11`` in the sign-off configuration's ngspice options merges breakpoints closer than
10 ps. The power-up at typical that had stopped at 36.5 us then ran to its end with the same
figures as a run that had not stopped. Before this was found, the benches' supply resistor was
lowered from 1 Ohm to 1 mOhm, which let one run through by chance. The lower value was kept,
because it is the one that every later run used. The supply drop across 1 Ohm at the largest
supply current seen, 0.9 mA, is under 1 mV, so the change does not affect what the benches
measure. A run with 1 Ohm and minbreak was not made.
