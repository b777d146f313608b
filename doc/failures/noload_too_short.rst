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

The noload bench now runs to 135 us at typical. ``signoff sim signoff/ronboost.toml noload
--corner typ`` then printed a supply current of 0.336 uA over five pulse periods.
