Planted reservoir fault not caught
==================================

The planted fault ``tests/faults/reservoir_units_missing.patch`` builds rb_reservoir with too few
units, which moves the model's output capacitance (read by the model bench from rb_reservoir
itself) and must make the ripple row fail. With 10 units instead of 25 it was not caught: in
``signoff run signoff/ronboost.toml --only faults -j 1`` at commit f5b325b the patched regulation
bench gave ``ripple_mv`` 79.68 at fast, against the limit of 80, and 33.0 at the lowest corner.

Cause
-----

The fault was sized as if the ripple scaled with the reservoir alone (38.2 mV at fast on 29.7 pF,
so about 95 mV on 11.9 pF). The model fit later showed that the pump's stage-2 flying capacitors
follow Vout between edges and add about 5 pF to the output capacitance (``fit_c_pump_pf`` 5.1 at
typ), so 10 units halved the output capacitance instead of dividing it by 2.5. The model with
the fast corner's parameters and 11.9 pF of reservoir gave 85.5 mV, 6 mV above the transistors.

Fix
---

The patch now keeps 6 units (``Xunit01`` to ``Xunit06``, 7.9 pF at typical) instead of 10
(``Xunit01`` to ``Xunit10``), commit a691ef4. Before the change the model gave 119 mV of ripple
at fast on 7.1 pF, and the regulation bench on a patched copy of the project
(``signoff sim signoff/ronboost.toml regulation --corner fast --samples 0``) gave ``ripple_mv``
111.79 against 80, with ``error_mv`` 13.3.

In ``signoff run signoff/ronboost.toml --only faults -j 2`` at commit a691ef4 the patched
regulation bench gave ``ripple_mv`` 58.5, 40.0 and 111.79 at typ, slow and fast, so the ripple
row failed at fast. The faults check itself gave no verdict: its run of the unpatched rows
(powerup and regulation at three corners, one after the other on a shared machine) had not
finished after signoff's 60 minutes, and both faults were reported as errors.

The fit-only bench on the patched copy at fast (``signoff sim signoff/ronboost.toml model_fit
--corner fast --samples 0``) first stopped with an error: the pump fit deck measured Vout at
31 us, the end of its run, and ngspice reported that instant out of its interval. The deck now
runs to 31.2 us (commit 4ee9b7c). The bench then printed ``fit_c_out_pf`` 7.13 against 29.69
unpatched, and the model with those parameters gave 118.7 mV of ripple at fast and a mean Vout
17.0 mV over its target, against 111.8 mV and 13.3 mV for the transistors.

