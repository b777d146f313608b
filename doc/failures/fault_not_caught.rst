Planted comparator fault not caught
===================================

The planted fault swaps the comparator's inputs and must make the function_typ row fail. In the
CI run of commit 474f24c it was not caught.

Cause
-----

With the inputs swapped, the loop pumps while Vout is above its target. The patched power-up at
typical stopped in ngspice with "Timestep too small" at 72.5 us, the failure described in the
note on clock edges, so the row gave no value, and signoff counts a run that gives no value as no
catch.

Fix
---

Not fixed. The fault stays listed in ``signoff/pending``. It will be caught once the whole-circuit
runs no longer stop in ngspice, or once a shorter bench reads the same row.
