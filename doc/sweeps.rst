Model sweeps
============

The load, temperature and supply sweeps below are model figures. Each point runs the real-number
model (see Real-number model) with parameters that the command bench ``model_fit`` fitted at that
point through ``signoff sim``, from the schematics of rb_replica, rb_comparator, rb_ctrl,
rb_phases and rb_reservoir and the extracted layout of rb_pump. No transistor run of the whole
circuit was made at these points.

Every model run lasts 1,000 us, starts from the precharge at the target less 90 mV, and is
averaged over 100 to 999 us, as in ``make energy``. The efficiency is the load energy over the
supply energy of that window, and the supply current is the supply charge over the window.

Each fit took 165 to 215 CPU s of ngspice (``fit_cpu_s``), and each model run about 2 s in Icarus.
The fits are kept in ``build/sweep/`` with a stamp, so the plots are redrawn without fitting again
until a fit deck, the model bench or a block's netlist changes.

Efficiency against load
-----------------------

``make sweep-load`` fits the model once at the typical corner (tt, 1.2 V, 27 C, Vrst 1.8 V) with
``signoff sim signoff/ronboost.toml model_fit --corner typ --samples 0 -j 1``, then runs it from
0 to 400 nA in steps of 25 nA. It writes ``build/sweep/load/load.dat`` and the plot
``doc/efficiency_vs_load.png``. The figures below were printed by ``make sweep-load`` at commit
ece7523. The fitted target was 2.7022 V.

.. image:: efficiency_vs_load.png

.. list-table::
   :header-rows: 1

   * - Load, nA
     - Mean Vout, V
     - Efficiency, %
     - Supply current, uA
   * - 0
     - 2.7050
     - 0.00
     - 0.3437
   * - 25
     - 2.7043
     - 12.52
     - 0.4499
   * - 50
     - 2.7036
     - 20.25
     - 0.5563
   * - 75
     - 2.7030
     - 25.48
     - 0.6631
   * - 100
     - 2.7024
     - 29.13
     - 0.7731
   * - 125
     - 2.7018
     - 32.00
     - 0.8795
   * - 150
     - 2.7010
     - 34.34
     - 0.9832
   * - 175
     - 2.7004
     - 36.14
     - 1.0897
   * - 200
     - 2.7001
     - 37.60
     - 1.1968
   * - 225
     - 2.6987
     - 38.79
     - 1.3043
   * - 250
     - 2.6983
     - 39.83
     - 1.4114
   * - 275
     - 2.6972
     - 40.78
     - 1.5158
   * - 300
     - 2.6973
     - 41.47
     - 1.6259
   * - 325
     - 2.6966
     - 42.22
     - 1.7297
   * - 350
     - 2.6949
     - 42.94
     - 1.8305
   * - 375
     - 2.6952
     - 44.01
     - 1.9136
   * - 400
     - 2.6944
     - 45.09
     - 1.9919

The supply current rises by about 4.1 uA for each microamp of load above a fixed 0.34 uA, so the
efficiency climbs with load and had not levelled off at 400 nA. Vout falls by 11 mV over the
range. The model draws a few percent too little from vdd (note on the model's supply current).
At 200 nA it gave 37.6 % where the transistors' regulation run gave 34.3 %, and with no load
0.344 uA where the noload bench gave 0.351 uA (both at typical, in the sign-off run of commit
6635331). Read the efficiency as a few points high.

Vout against temperature and supply
-----------------------------------

``make sweep-conditions`` fits the model at the typical process and Vrst 1.8 V at 0, 27, 50 and
70 C with 1.2 V, and at 1.08 and 1.32 V with 27 C, using ``signoff sim signoff/ronboost.toml
model_fit --corner typ --samples 0 --at temp=0,27,50,70`` and ``--at vdd=1.08,1.32``, two fits at
a time with ``MODEL_JOBS=1``. The fit at 27 C and 1.2 V is the middle point of both sweeps. Each
point runs the model at 200 nA of load. The target is Vrst plus the fitted Vgs of the replica. The
command writes ``build/sweep/conditions/temp.dat`` and ``vdd.dat`` and the plot
``doc/vout_vs_conditions.png``. The figures below were printed by ``make sweep-conditions`` at
commit ece7523.

.. image:: vout_vs_conditions.png

.. list-table::
   :header-rows: 1

   * - Temperature, C
     - Supply, V
     - Mean Vout, V
     - Target, V
     - Vout minus target, mV
   * - 0
     - 1.2
     - 2.7271
     - 2.7301
     - -3.0
   * - 27
     - 1.2
     - 2.7001
     - 2.7022
     - -2.1
   * - 50
     - 1.2
     - 2.6752
     - 2.6774
     - -2.2
   * - 70
     - 1.2
     - 2.6532
     - 2.6552
     - -2.0
   * - 27
     - 1.08
     - 2.6953
     - 2.7022
     - -6.9
   * - 27
     - 1.32
     - 2.7042
     - 2.7022
     - 2.0

The target follows the replica's Vgs down by 1.07 mV/C, and Vout stays within 3 mV below it. The
replica is supplied from Vout, so the target does not move with the supply. Vout does, by
9 mV over the supply range, because each pump edge delivers a larger step at a higher vdd and the
mean Vout settles further above the comparator's trip level.
