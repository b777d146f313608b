Pump switch junctions forward-biased in the dead time
=====================================================

A power-up run at the typical corner, with every node saved, showed the drains of the
regulation slice's stage 1 NMOS falling up to 1.1 V below vdd during start-up and still 0.69 V
below it at 29 us. Stage 2 drains fell 0.2 to 0.66 V below midr, and the PMOS drains rose 0.36 to
0.81 V above their n-wells on the other transition.

Cause
-----

In the dead time both bottom plates of a slice were low, and the output PMOS were
cross-coupled. The flying capacitor whose top plate was falling was then held by no switch, so
its top plate undershot until the drain junction of the switch into its isolated p-well
conducted. The junction current is charge lost from the pump, and in silicon it is injected into
the nBuLay well.

Note that opening the output switches while the plates move is not enough by itself. In
regulation the rising plate ends (3 vdd - Vout)/2 above its upper rail, as the falling plate ends
that far below its lower rail, so an output switch that closes only after the plates have moved
leaves the rising plate to forward-bias its PMOS drain into the n-well.

Fix
---

rb_phases gives each slice two plate phases, complementary and one inverter apart, and two
non-overlapping switch phases. The plate phases follow the toggle through a delay of about 5 ns,
so they move only after the switch phases have changed. The two bottom plates of a stage move
together in edges of about 60 ns at typical, set by a weak last driver stage, and cross at
mid-supply, so each falling plate is caught by the cross-coupled NMOS that the rising plate
gates.

Each output path is a cross-coupled PMOS (gated by the opposite top plate) in series with a
PMOS gated by the switch phase, both in the n-well of the upper rail. The phase gate is coupled
through a cap_cmim and clamped at the upper rail by a cross-coupled pair, as in the comparator's
clock shifter, so the rail carries no static current. The phase opens the falling plate's path
before the plates move, so no charge flows back from the upper rail. The phase closes the rising
plate's path before the plates move as well, but the cross-coupled PMOS conducts only once the
opposite plate has fallen, so the path closes as the plates cross and catches the rising plate.

The pump bench prints the largest forward bias of any switch junction (junction_fwd_v, and
junction_fwd_start_v, junction_fwd_reg_v, junction_fwd_full_v for the first start-up edges,
each slice alone in regulation and both slices at full strength) and the charge that the
junctions carry into their wells (well_charge_pc and the same three parts). The runs are
``signoff sim signoff/ronboost.toml pump --corner CORNER --samples 0`` on the circuits of commit
a407e3a with ``benches/pump.sp`` of commit fd67ad5. The slow and fast runs used that bench as it
is. The typical run took its clock from one source, so its eight stacked clock sources
(``vclk0`` to ``vclk7``) were replaced by this line::

   vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - junction_fwd_reg_v
     - 0.114 V
     - 0.186 V
     - 0.150 V
   * - junction_fwd_full_v
     - 0.054 V
     - 0.034 V
     - 0.086 V
   * - junction_fwd_start_v
     - 0.887 V
     - 0.849 V
     - 0.902 V
   * - well_charge_reg_pc (24 us)
     - 0.4 aC
     - 0.07 aC
     - 31 aC
   * - well_charge_start_pc (7 edges)
     - 0.021 pC
     - 0.010 pC
     - 1.105 pC
   * - q_reg_pc
     - 0.818 pC
     - 0.381 pC
     - 1.158 pC
   * - i_both_ua at the top of the band
     - 1.86 uA
     - 0.766 uA
     - 2.73 uA

Regulation and full strength meet the 0.3 V rule at every corner. The first start-up edges do
not, and cannot with wells tied to the stage rails. Until Vout passes vdd, midr is below vdd, so a
stage 1 top plate at vdd already forward-biases its PMOS drain into the n-well on midr, and the
stage 2 and stage 1 NMOS catch their falling plates only once the rising plate has lifted the
gate a threshold above the falling one. The start-up bias falls below 0.3 V once Vout is above
about vdd plus a threshold. Tying each PMOS n-well to the higher of its two terminals would
remove the first part. This is not fixed.

The capacitor-coupled gates lock, as the comparator's clock shifter does, if the upper rail
rises by more than about one PMOS threshold while the slice is frozen or within half a clock
period. A first pump bench that stepped vout from 0.8 V to the target in 100 ns, and one that
froze the boost slice while vout climbed 2 V, locked the drivers, so the path stayed open and the
junctions reached 0.7 V. The bench therefore carries vout at 0.3 V/us with both slices moving. In
the whole circuit the rails move by at most the ripple while a slice is frozen.
