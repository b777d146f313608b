Pump headroom at the slow and cold crossing with bcs passives
=============================================================

The pump bench at the crossing of the slow process (ss, 1.08 V, 0 C) with the bcs passives gives
the regulation slice 0.315 uA at the target and both slices 0.623 uA at the top of the band,
against the headroom budget's 0.37 and 0.7 uA (``make crossings`` on commit 9d684bd,
``doc/crossings.rst``). At the slow corner, with wcs passives, the same bench gives 0.381 and
0.766 uA.

Cause
-----

The charge a slice moves is proportional to its flying capacitance, and the kit moves every
cap_cmim by 0.9 at bcs against 1.1 at wcs. Both figures fall by about that ratio. The budget
was set at the slow corner only, where process and passives are both at their weak end.

Fix
---

Not fixed. Raising the regulation slice's flying capacitors by the 17 % that the crossing needs
would take its charge per edge at the fast and cold crossing at 1.32 V from 1.158 pC past the
1.2 pC limit. The way out is in the budgets: a third, small slice or a boost slice that also runs
in regulation when the comparator asks for two edges in a row, so that the headroom no longer
rests on the regulation slice alone. The row stays in ``signoff/pending``.
