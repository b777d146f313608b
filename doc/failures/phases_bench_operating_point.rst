Phases bench stops at its operating point at typical
====================================================

With the rebuilt pump drive as its load, the phases bench at the typical corner stops before its
first time point: gmin and source stepping fail, and the transient operating point ends with
"Timestep too small", trouble with node vdd_phase (``signoff sim signoff/ronboost.toml phases
--corner typ --schematic``, and the typical case of ``make crossings``, both on commit 9d684bd).
The same bench runs at the slow corner and at the three crossings.

Cause
-----

Not found. Every source starts at 0 V, so the operating point is the one of an unpowered circuit.
The gates of the pump's output switches are coupled through cap_cmim and clamped only by PMOS
that are off at 0 V, so they have no DC path, which may leave the matrix nearly singular.

Fix
---

Not fixed; the bench is not run by ``signoff run``, and the row ``phases_bench_typ`` in
``signoff/pending`` stands for it.
