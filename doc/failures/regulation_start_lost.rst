Regulation benches started from 0 V
===================================

The regulation and no-load benches are meant to start with Vout near its target, set by
``.ic``. In the first runs at the typical corner Vout started from 0 V instead, and the benches
became slow power-ups.

Cause
-----

The operating point of the whole circuit did not converge (gmin and source stepping both
failed), so ngspice fell back to a transient operating point, which ignores ``.ic``.

Fix
---

The regulation, noload and rowline benches now run ``.tran`` with ``uic``, so that no operating
point is solved and the reservoir starts at the value given by ``.ic``. The other nodes start at
0 V and settle within the first microseconds, which the benches' settling time covers.
