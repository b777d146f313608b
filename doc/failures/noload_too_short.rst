No-load bench too short
=======================

In the CI run of commit 474f24c the noload bench gave no figure. Its measurement needs five whole
pulse periods after pgood, and the run stopped at 95 us with only two.

Cause
-----

With no load, the vout current is only that of the replica and the comparator, so the regulation
slice fires about once every 11 to 12 us. After power-up the overshoot also takes some 25 us to
decay before the first regulation edge.

Fix
---

The noload bench now precharges vout to 60 mV under the typical target, so the loop first reaches
its target about 12 us into the run, and the window is two pulse periods instead of five. It runs
to 45 us. ``signoff sim signoff/ronboost.toml noload --corner typ --samples 0`` on commit a400923
printed a supply current of 0.338 uA over the two pulse periods from 18.5 to 41.5 us.
