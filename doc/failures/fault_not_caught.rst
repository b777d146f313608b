Planted comparator fault not caught
===================================

The planted fault swaps the comparator's inputs and must make the function_typ row fail. In the
CI run of commit 474f24c it was not caught, and in the sign-off run of commit 7fdda12 it was not
caught either, for a second reason.

Cause
-----

With the inputs swapped, the loop pumps only while Vout is above a level far below the target.
In the CI run of commit 474f24c the patched power-up at typical stopped in ngspice with "Timestep
too small" at 72.5 us (the note on clock-edge stops), so the row gave no value, and signoff
counts a run that gives no value as no catch.

Once the runs no longer stopped (commit 7fdda12), the patched power-up ran to its 75 us end. Vout
sat near 2.05 V, 0.65 V under the target, and the pump fired about once every 13 us. pgood rose
and fell again three times (at 42.5, 55.5 and 68.5 us, falling at 45.5, 58.5 and 72.5 us) and
was low at the end. The powerup measurement took its window from 3 us after pgood's last rise,
found only one pulse period there and stopped with an error, so again the row gave no value.

Fix
---

``benches/measure.tcl`` now measures the power-up over the last five pulse periods of the run
when pgood never rose or is low at the end of the run, and says so in its output. A run where
pgood is high at the end but rose too late for five pulse periods still gives an error, because
that is a bench too short, not a failing circuit. ``tests/measure.test`` has the three cases and
two with too few pulse periods. On the waves of the patched run of commit 7fdda12 this printed ``error_mv`` -568, over 45.5 to
72.5 us. That window counted the toggles of sr and sb as separate pump edges, although both
slices moved together. The measurement now merges toggles less than 100 ns apart into one pump
edge (``tests/measure.test`` case pump-edges-merged), so the window of five pulse periods is
five whole periods. The sign-off run named in the README reports the fault caught, with its
figure.
