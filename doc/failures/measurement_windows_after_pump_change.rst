Measurement windows cut short after circuit changes
===================================================

Two whole-circuit runs gave no value after the circuit changed, although the loop regulated.

The regulation bench at fast ended with four pulse periods after settling, one fewer than the
measurement needs, in the whole sign-off run of commit cc21020 (the comparator's hold-latch
change). The loop had entered full strength at the start, overshot by 25 mV, and waited 10 us for
its next edge, so the edges came later than the 43 us run allowed.

The rowline bench at slow closed the row-line switch 2.2 us after pgood rose, less than the 3 us
that the measurement requires, in the whole run of the rebuilt pump drive (commit d10038e). pgood
rose at 26.5 us, later than with the earlier pump, for which the same switch time had met the
rule.

Cause
-----

Both benches end, or step, at fixed times chosen for the circuit before the change, with little
margin over the loop's own timing.

Fix
---

The regulation run at fast lasts 47 us, and the row line closes at 31.7, 27.7 and 26.7 us at
slow, typical and fast, about 5 us after pgood rises. Both met their rows in the CI run of commit
045934f. The measurements still fail, rather than pass, whenever a window or the 3 us rule is
not met.
