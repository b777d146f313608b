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

The benches still start from 0 V with the same supply ramp and reset as the powerup bench, but a
kit sg13_hv_pmos switch and 1 kOhm now precharge vout from a bench source below the band, and the
switch opens at 8.8 us. The source ramps from 2 us to 8 us, slowly enough for the comparator's
clock shifter (see the note on that lock-up). Each window begins at the first pump edge after the
first low decision that follows the opening, so the loop regulates about 13 us into a run at
typical instead of about 50 us.
