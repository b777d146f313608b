Energy saved by tracking
========================

ronboost regulates Vout to Vrst plus the live Vgs of its replica follower, where a fixed regulator
would have to hold the slow corner's level at every corner. The real-number model (see Real-number
model) gives the supply energy of both at the fast corner, where the two targets lie furthest apart.

``make energy`` fits the model at slow and at fast (command bench ``model_fit``, through ``signoff
sim``), then runs the model twice with the fast corner's parameters at 1.32 V, 200 nA of load and
the same 1,000 us: once with the tracked target, and once with the replica's Vgs replaced by the
slow corner's. The supply energy is totalled over 100 to 999 us, after both runs have settled.

.. list-table::
   :header-rows: 1

   * - Target
     - Mean Vout, V
     - Supply energy, nJ
     - Mean supply current, uA
     - Efficiency, %
   * - tracked (Vrst plus the fast Vgs)
     - 2.5636
     - 1.7014
     - 1.434
     - 27.1
   * - fixed at the slow corner's (Vrst plus the slow Vgs)
     - 2.8235
     - 1.7799
     - 1.500
     - 28.5

Tracking saves 4.4 % of the supply energy at fast (``model_energy_saving_pct`` 4.411), with Vout
260 mV lower. These figures were printed by ``MODEL_JOBS=1 make energy`` at commit 63b7ebf.

A charge pump draws from vdd a charge that follows the charge that it delivers, about three times
that of each edge here, and hardly the level that it delivers it at. With a fixed load current the
tracked target therefore saves only the part of the supply that grows with Vout: the loss charge of
each edge, the longer climb of each edge against a higher Vout, and the pump's share while Vout
falls. A load that draws charge in proportion to Vout, such as the row lines that ronboost
drives, would save more, in proportion to the lower level. That case was not run.

The figures come from the model alone. At the fast corner the model's efficiency was 27.0 %
against 26.2 % for the transistors in the model bench's regulation run, so the model still
draws a few percent too little from vdd (note on the model's supply current).
