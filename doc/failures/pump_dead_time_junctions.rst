Pump switch junctions forward-biased in the dead time
=====================================================

A power-up run at the typical corner, with every node saved, showed the drains of the
regulation slice's stage 1 NMOS falling up to 1.1 V below vdd during start-up and still 0.69 V
below it at 29 us. Stage 2 drains fell 0.2 to 0.66 V below midr, and the PMOS drains rose 0.36 to
0.81 V above their n-wells on the other transition.

Cause
-----

In the dead time both bottom plates of a slice are low. The flying capacitor whose top plate is
falling is then held by no switch, so its top plate undershoots until the drain junction of the
switch into its isolated p-well conducts. The junction current is charge lost from the pump, and
in silicon it is injected into the nBuLay well.

Fix
---

Not fixed yet. The phases must be ordered so that a top plate is never left floating while it
moves, for example by holding one bottom plate high through the dead time. Until then the
efficiency rows carry this loss, and the stress check does not flag it, because the junctions
stay within 3.3 V.
