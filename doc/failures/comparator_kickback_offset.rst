Comparator offset from unequal kickback
=======================================

The comparator bench (``benches/comparator.sp``), run through ``signoff sim`` at typ, slow and
fast on the comparator as committed, printed a systematic offset of +4.6 mV at typical, +3.7 mV at slow
and +5.6 mV at fast, with a resolution of 0.5 mV, so Vout regulates that much below its target.

Cause
-----

Both inputs carry 150 fF of cap_cmim, but vrst also has the bench's 1 pF on its pin, so the same
kickback charge moves vfb further than vrst during the decision.

Fix
---

Not fixed. The offset uses most of the 5 mV kickback allowance of the regulation budget, and the
regulation rows are still met with more than 65 mV to spare. Larger equal input capacitors would
shrink it, at the cost of area and of slower tracking of vfb by the 30 nA follower.
