Floating node in the pump's output paths stops the power-up at slow
===================================================================

With rb_pump drawn and extracted, the whole-circuit power-up at the slow corner stopped in ngspice
("Timestep too small ... trouble with node vdd") at 89.5185 us, 18.5 ns after a rising clock
edge, so it gave no error_mv and no startup_us. The run was
``signoff sim signoff/ronboost.toml powerup --corner slow --samples 0 -j 1`` on commit 103426c,
and it stopped at the same instant each time it was repeated.

Cause
-----

Each output path of a stage is a cross-coupled pmos (``Mr1ca``, gated by the opposite plate) in
series with a phase-driven pmos (``Mr1ga``, gated by the level-shifted phase). The m node between
them (``mr1a``) had no DC path while both were off. It was held by its diffusion capacitance
alone and ended wherever the last device to let go of it had left it.

The same deck was rerun by plain ngspice with every pump node written out, and it stopped at the
same instant. The stop lies in the plate edge of the regulation slice that the clock edge
launched, about 12 ns after its level shifters had switched. Path a was opening: its phase was off (``gr1a`` at 1.94 V, clamped at ``midr``), so ``mr1a`` followed
the falling plate ``tr1a`` through ``Mr1ca`` until that device turned off as the plates crossed.
At the last accepted point the node was left with no conducting device.

.. list-table::
   :header-rows: 1

   * - Node at 89.51845 us
     - Voltage
   * - kr1, kr2 (bottom plates, crossing)
     - 0.517 V, 0.389 V
   * - tr1a, tr1b (top plates)
     - 1.397 V, 1.461 V
   * - mr1a
     - 1.748 V
   * - midr
     - 1.922 V
   * - gr1a
     - 1.940 V

The next step, about 1.9 ns long, failed with every retry. The rerun with the diagnostic copy of
PSP (note on clock-edge stops) had shown that its first Newton iterates put ``mr1a`` 10 to 12 V from its neighbours, and the PSP model limits no
voltage between iterates. The other m nodes behaved alike: before this edge ``mr1b`` sat 0.2 V
below ``midr`` while its path was off, and in the pump bench at typical ``mr1a`` sat 0.04 V above
``midr`` in regulation, held there by its own junction.

Fix
---

Each m node now has a hold, a pmos of 0.15/4 um from the stage's upper rail to the m node with
its gate on the stage's lower rail (``vdd`` in stage 1, the middle rail in stage 2). Its gate-source
voltage is one stage step, so it carries tens of nanoamperes. It holds the off node at the rail,
and as the plates cross it keeps the cross-coupled pmos conducting a little, so the node is never
left without a DC path. The 8 holds are drawn in a row above the gate clamps of each stage.

The power-up at slow, run with the same command on commit 1220c81 (extracted rb_pump with the
holds), ran to its end.

.. list-table::
   :header-rows: 1

   * - Figure
     - Commit 103426c
     - Commit 1220c81
   * - end of run
     - stopped at 89.5185 us
     - 100 us
   * - error_mv
     - none
     - -6.41
   * - startup_us
     - none
     - 71.50
   * - ripple_mv
     - none
     - 13.91
   * - stress_v
     - none
     - 2.8926
   * - cost
     - 789 s of analysis until the stop
     - 836 s of analysis, 59,145 points

The current that the holds return to the falling plates costs the pump little. The pump bench,
``signoff sim signoff/ronboost.toml pump --corner C --samples 0 --schematic`` (the bench probes
devices by their schematic names), gives these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ, before
     - typ, after
     - slow, before
     - slow, after
     - fast, before
     - fast, after
   * - q_reg_pc
     - 0.8210
     - 0.8198
     - 0.3867
     - 0.3861
     - 1.1588
     - 1.1570
   * - i_both_ua
     - 1.861
     - 1.860
     - 0.780
     - 0.778
     - 2.727
     - 2.728
   * - pump_eff_pct
     - 72.81
     - 72.74
     - 79.35
     - 79.23
     - 63.23
     - 63.20
   * - junction_fwd_reg_v
     - 0.135
     - 0.127
     - 0.196
     - 0.195
     - 0.179
     - 0.162
   * - junction_fwd_start_v
     - 0.900
     - 0.900
     - 0.866
     - 0.866
     - 0.910
     - 0.912

``pump_current_top`` at slow, from ``signoff run signoff/rb_pump.toml`` on the extracted core,
went from 0.771 to 0.768 uA (at least 0.7).

The power-up at typical and fast, run with the same command and ``--corner typ`` or
``--corner fast`` on commit 1220c81, also ran to their ends: typical gave ``error_mv`` -4.48 and
``startup_us`` 47.50 (545 s of analysis), fast gave ``error_mv`` -2.63 and ``startup_us`` 37.50
(465 s).

The regulation bench at typical and its 8 mismatch samples (``signoff sim signoff/ronboost.toml
regulation --corner typ -j 2`` on commit 83788e6, which holds these changes) all ran to their
ends, mismatch sample 5 included, which had stopped at 34.008 us before. Their ``error_mv`` was
-4.96 at typical and -11.01 to 0.01 in the samples, at 271 to 370 CPU s each with two runs
sharing the machine with other work. The change to the pump does not touch the StrongARM where
sample 5 had stopped, so this shows that the stop moved away, not that its cause is gone. The row
line and no-load benches have not been rerun with the holds.
