ngspice stops at a clock edge
=============================

The first whole-circuit runs at the typical corner stopped at a rising clock edge with
"Timestep too small ... trouble with node vdd", most often at 31.5 us, so no figure came out.
The blocks' own benches, which feed vdd straight from a source, ran to the end.

Cause
-----

The failure is numerical and not a fault of the circuit. Up to the stop, vdd stayed between
1.199 and 1.200 V, no junction or device was outside its range, and a restart from the saved
node voltages passed the same edge. Newton's method stops converging on the vdd node, which the
benches fed through 1 Ohm. These changes did not help: 20 pF of decoupling on vdd, a largest step
of 100 ns or 10 ns, a changed minbreak, a clock built without breakpoints, rshunt, a larger gmin,
a looser vntol, and a clock shifted by a quarter period. The operating point of the whole circuit
with vdd held at its final value failed on the same node.

Fix
---

The whole-circuit benches feed vdd through 1 mOhm instead of 1 Ohm. With that, the power-up at
typical ran to its end. The supply drop across 1 Ohm at the largest supply current seen,
0.9 mA, is under 1 mV, so the lower impedance changes nothing that the benches measure. The
cause inside the solver is not understood, so each whole-circuit run still depends on it not
coming back at other corners.
