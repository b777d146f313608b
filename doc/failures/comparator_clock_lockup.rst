Comparator clock shifter locks when vout rises fast
===================================================

A first precharged regulation bench, written on commit a49fb4e and not kept, ramped vout to
90 mV under the target in 2 us, together with the supply, and opened the switch at 2.5 us. In
``signoff sim signoff/ronboost.toml regulation --corner typ --samples 0`` the comparator then
drew 3 to 6 uA from vout whenever clk was high, so the pump at full strength held vout at
2.545 V, 157 mV under the target, and dec never fell in 44 us. The same run at fast gave an
efficiency of 5.2 % and 192 mV of ripple. Copies of that deck that saved the comparator's inner
nodes showed that clk_hv never came within 1.4 V of vout, while clkb_hv sat at vout. A ramp
from 2.0 to 2.4 us, after the supply, failed the same way. Raising vout before the clock ran (0
to 0.4 us) stuck the other node instead, so the comparator never evaluated, rdy stayed low and
the pump ran open loop (2.75 V at 4 us and rising).

A deck of the comparator alone (rb_comparator and rb_replica, vout ramped from 0 V at 2 us
through 100 Ohm, kept outside the project) shows the limit. The table gives its mean vout
current from 9 to 11 us, after the ramp.

.. list-table::
   :header-rows: 1

   * - Ramp rate
     - typ
     - slow
     - fast
   * - 0.4 to 0.7 V/us
     - 62 nA
     - 64 nA
     - 61 nA
   * - 0.8 V/us
     - 62 nA
     - 1.32 uA
     - 61 nA
   * - 1.0 V/us
     - 3.14 uA
     - 3.02 uA
     - 1.73 uA

Cause
-----

clk_hv and clkb_hv are coupled from the vdd clock and clamped at vout by two cross-coupled
PMOS. A node is pulled up to vout only while the other node is coupled down by the clock. If
vout rises by more than about one PMOS threshold within half a clock period, the lagging node
keeps its partner's clamp turned on, which holds the partner at vout, and neither clamp can
release again. With clk_hv low for good, the tail stays on while the resets pull both outputs
to vss. With clkb_hv low for good, the tail never turns on. The pump raises vout by at most
about 80 mV a period, so the loop never reaches this state by itself, but a bench precharge
does.

Fix
---

The precharged benches ramp the precharge source from 2 us to 8 us, at most 0.46 V/us (slow
corner), and open the switch at 8.8 us, after rst_n is released at 3 us. The loop pumps into
the precharge source until then. The comparator is unchanged. A DC restore on both coupled
nodes would remove the hazard and let the precharge end before reset.
