Regulation benches could not start near their target
====================================================

The regulation, noload and rowline benches were meant to start with Vout near its target, to
save simulated time. Neither way of doing so gave a run that started in regulation.

Cause
-----

With ``.ic`` on vout alone, the operating point of the whole circuit did not converge (gmin and
source stepping both failed on the vdd node), and ngspice fell back to a transient operating
point, which ignores ``.ic``. Vout then started from 0 V. With ``uic`` and ``.ic`` on the
reservoir, the flying capacitors and the stage rails, every other node started at 0 V. The phase
generator then began with both phases low, which left the flying capacitors' top plates floating,
and Vout was drained by about 4 uA for several microseconds, down to 2.5 V.

Fix
---

Every whole-circuit bench now starts from 0 V with the same supply ramp and reset as the powerup
bench, and each measurement window begins 3 us after pgood has risen for the last time. This
costs about 50 simulated microseconds a run at typical, which is counted in the CI duration.
