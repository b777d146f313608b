Real-number model
=================

``model/rb_model.sv`` is the ronboost loop written as its equations in real numbers, around the
controller's own RTL (``rtl/rb_ctrl.sv``, instantiated as ``ctrl``, with the kit's Verilog model
of ``sg13g2_lgcp_1``). It runs in Icarus (``iverilog -g2012``). Every parameter comes from a short
fit deck in ``model/`` that the model bench runs at the same corner as the transistors, through
the corner's header and netlist from signoff, so rb_pump is its extracted layout and the other
blocks are their schematics.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Use
   * - clk
     - logic
     - 1 MHz clock. The rising edge moves the pump, the falling edge decides.
   * - rst_n
     - logic
     - reset of the controller, active low
   * - vdd
     - real, V
     - supply, used for the supply energy
   * - vrst
     - real, V
     - pixel reset level
   * - iload
     - real, A
     - load current drawn from vout
   * - vout
     - real, V
     - the boosted level
   * - vfb
     - real, V
     - the replica follower's output
   * - dec, rdy
     - logic
     - comparator decision and ready level, variables that a testbench may ``force``
   * - sr, sb, pgood
     - logic
     - the controller's outputs

Equations
---------

The model integrates Vout in steps of 5 ns on the reservoir and the pump's share of the output
capacitance, C = C_out + C_pump. Between pump edges Vout falls by::

    dVout = (iload + I_replica + I_comp,vout - I_pump,vout) dt / C

and each volt of that fall draws C_pump,vdd from vdd, because the stage-2 flying capacitors follow
Vout through their closed output switches with their bottom plates held at vdd.

The replica follower gives::

    vfb = vrst + k (Vout - vrst - Vgs)

where Vgs is the follower's gate-source voltage at vfb = vrst and k its slope. The comparator
decides on each falling clock edge and sets dec, after its delay t_dec, to::

    dec = (vrst - vfb > V_os)

so Vout regulates near vrst + Vgs - V_os / k. V_os holds the comparator's own offset, the
kickback offset of the unequal input loads (note on the comparator's kickback offset) and the lag
of vfb behind a falling Vout. rdy is high while Vout is at or above V_rdy.

The controller's RTL toggles sr and sb. Each toggle of a slice adds its charge per edge::

    q = g (V_open - Vout), at least 0

to C, and draws r q + q_loss from vdd, where g and V_open describe the slice's charge against
Vout and r and q_loss its supply charge against its output charge. While a bench holds Vout (the
precharge of the transistor benches), the charge goes into the holding source and the supply
charge is still drawn.

Besides the pump edges, vdd supplies I_comp,vdd + I_ctrl + I_pump,idle + I_phases,idle all the
time, q_open for each clock edge that passes the controller's clock gate, and q_dec each time dec
rises. The model totals the supply charge and energy (``supply_charge_c``, ``supply_energy_j``)
from the start of the run.

Parameters
----------

``model/model_bench.tcl`` writes the parameters into ``model.params`` in the run folder, one name
and value a line. The model reads the file named by ``+params=FILE`` and stops on a name it does
not know or a line that is not a name and a number. Without a file it runs with the typical
values in its source.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Fit deck and figure
     - typ
     - slow
     - fast
   * - C_out, pF
     - ``fit_reservoir.sp``: rb_reservoir charged by a 0.4 V/us ramp
     - 32.97
     - 36.26
     - 29.69
   * - C_pump, pF
     - ``fit_pump.sp``: hold current while Vout falls at 10 mV/us, less C_out
     - 5.14
     - 5.59
     - 4.64
   * - C_pump,vdd, pF
     - ``fit_pump.sp``: pump and phase supply current while Vout falls, over the fall rate
     - 5.01
     - 5.41
     - 4.52
   * - Vgs, mV
     - ``fit_replica.sp``: DC sweep of Vout, Vout at vfb = vrst, less vrst
     - 902.2
     - 1025.6
     - 762.5
   * - k
     - ``fit_replica.sp``: 50 mV of vfb over the Vout that gives it
     - 0.9022
     - 0.9031
     - 0.8995
   * - I_replica, nA
     - ``fit_comparator.sp``: follower supply current with the clock gate closed
     - 29.7
     - 29.6
     - 30.0
   * - V_os, mV
     - ``fit_comparator.sp``: vrst - vfb midway between the last low and the first high decision on a 2 mV/us fall of Vout
     - 5.55
     - 3.73
     - 7.41
   * - t_dec, ns
     - ``fit_comparator.sp``: falling clock edge to the rise of dec
     - 17.3
     - 26.6
     - 16.4
   * - V_rdy, V
     - ``fit_comparator.sp``: Vout when rdy rises on a 0.45 V/us ramp
     - 2.269
     - 2.376
     - 2.152
   * - I_comp,vout, nA
     - ``fit_comparator.sp``: comparator current from Vout, gate closed
     - 41.7
     - 43.4
     - 40.2
   * - I_comp,vdd, nA
     - ``fit_comparator.sp``: comparator current from vdd, gate closed
     - 13.9
     - 12.2
     - 16.3
   * - I_ctrl, nA
     - ``fit_comparator.sp``: controller current with the clock gate closed
     - 22.4
     - 10.1
     - 260.2
   * - q_open, fC
     - ``fit_comparator.sp``: controller charge of an open period (arming), less I_ctrl
     - 296
     - 253
     - 375
   * - q_dec, fC
     - ``fit_comparator.sp``: vdd charge of the period in which dec first rises, less the closed-gate currents
     - 148
     - 102
     - 242
   * - g, fF (regulation slice)
     - ``fit_pump.sp``: line through the charge per edge at the target and 60 mV below and above it
     - 933
     - 1025
     - 856
   * - V_open, V (regulation slice)
     - as g
     - 3.577
     - 3.206
     - 3.921
   * - r (regulation slice)
     - ``fit_pump.sp``: line through the supply charge against the output charge per edge
     - 3.076
     - 3.063
     - 3.021
   * - q_loss, fC (regulation slice)
     - as r
     - 147
     - 184
     - 216
   * - g, fF (boost slice)
     - ``fit_pump.sp``: line through the charge per edge 60 mV above and below the target
     - 1632
     - 1859
     - 1450
   * - V_open, V (boost slice)
     - as g
     - 3.454
     - 3.145
     - 3.766
   * - r (boost slice)
     - as for the regulation slice
     - 2.670
     - 2.575
     - 2.708
   * - q_loss, fC (boost slice)
     - as r
     - 668
     - 506
     - 806
   * - I_pump,idle, nA
     - ``fit_pump.sp``: pump supply current with both slices held
     - 0.04
     - 0.94
     - -0.05
   * - I_phases,idle, nA
     - ``fit_pump.sp``: phase generator supply current with both slices held
     - 1.11
     - 0.11
     - 25.92
   * - I_pump,vout, nA
     - ``fit_pump.sp``: current from the pump into the held Vout with both slices held
     - 0.01
     - 0.38
     - -0.19

The parameters were printed by ``signoff sim signoff/ronboost.toml model --corner C --samples 0``
at commit 63b7ebf, at typ, slow and fast, each with its ``fit_`` name. The fits of the three
corners cost 157, 156 and 141 CPU s.

Agreement with the transistors
------------------------------

The model bench (``signoff sim signoff/ronboost.toml model --corner C``, command bench ``model``)
runs the fit decks and the regulation deck (``benches/regulation.sp``, the whole circuit at 200 nA
with rb_pump extracted), then the model in Icarus over the same time with the same precharge of
Vout (``model/rb_model_tb.sv``). The model's testbench writes its waves in the columns of the
regulation deck, so ``benches/measure.tcl`` finds both windows by the same rule: whole pulse
periods from the first low decision after the precharge switch opens to the end of the run, at
least three. The regulation deck runs to its own stop of 37, 28 and 44 us at typ, slow and fast
for five pulse periods; the model bench runs it to 31, 25.5 and 35 us
(``model::agreement_stop``), which holds three in both with 1.5 us or more to spare, so that its
transistor run, the longest part of the bench, ends sooner. The
row ``model_agreement`` holds ``vout_error_mv``, the model's mean Vout over its window minus the
transistors' over theirs, within 25 mV at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - Model mean Vout, V
     - 2.6978
     - 2.8188
     - 2.5637
   * - Transistor mean Vout, V (extracted rb_pump)
     - 2.6953
     - 2.8191
     - 2.5607
   * - ``vout_error_mv``
     - +2.46
     - -0.34
     - +3.03
   * - Model ripple, mV
     - 22.2
     - 13.3
     - 39.3
   * - Transistor ripple, mV
     - 20.5
     - 13.1
     - 38.2
   * - Model efficiency, %
     - 36.8
     - 38.6
     - 27.0
   * - Transistor efficiency, %
     - 32.4
     - 30.4
     - 27.0
   * - Transistor window, us
     - 20.5 to 28.5
     - 20.5 to 23.5
     - 20.5 to 33.5
   * - Model window, us
     - 20.5 to 29.5
     - 16.5 to 23.5
     - 19.5 to 32.5
   * - Fit decks, CPU s
     - 292
     - 301
     - 234
   * - Regulation deck, CPU s
     - 427
     - 363
     - 372
   * - Whole bench, CPU s
     - 719
     - 664
     - 606

The figures were printed by the model bench in the sign-off run of ``.ci/run`` on a clean clone of
commit ab26f79, with the other runs of the spec check beside it (each bench ran its fit decks beside
its regulation deck). The row is met at every corner, with at most 3.1 mV between model and
transistors. The model's efficiency is up to 8.2 points high, most at slow, where the transistors'
window is the shortest (3 us); over the regulation deck's whole window the transistors gave 34.3,
35.3 and 26.4 % (regulation bench, same run). Before the bench's deck was shortened, the same
bench at commit 63b7ebf, run one corner after the other with ``MODEL_JOBS=1``, gave
``vout_error_mv`` +0.97, -0.88 and +1.81 mV over the deck's whole windows (20.5 to 34.5, 20.5 to
26.5 and 20.5 to 45.5 us).

Use
---

``make model`` compiles the model and its regulation testbench into ``build/rb_model.vvp``, and
``make all`` builds it. The testbench takes ``+params=FILE``, ``+vdd=V``, ``+vrst=V``,
``+iload=A``, ``+stop_us=T``, ``+precharge_v=V`` (Vout held on a ramp from 2 to 8 us until
``+release_us``, 8.8 us by default), ``+waves=FILE``, and ``+from_us`` and ``+to_us`` for the
supply and load energy and the mean Vout over a window, which it prints at the end. A run of
1,000 us takes about a second.

The model bench runs at most two ngspice runs at a time: the regulation deck beside the fit decks,
one after the other. With ``MODEL_JOBS=1`` in the environment it runs them one at a time, so that
it can share the machine with another run. Bench ``model_fit`` runs the fit decks alone and
writes ``model.params`` and ``corner.params`` (vdd and vrst) into its run folder, which is what
``make energy`` reads.

The model has no mismatch, no noise and no supply ramp (vdd is a constant), and rdy is a level of
Vout rather than the comparator's clocked ready detector. It is fitted around the regulated
target, so start-up from 0 V is only roughly right. The first edge of the boost slice after it
has been frozen delivers less charge in the transistors than in the model, so the model climbs
back from the precharge a few periods sooner.

Planted fault
-------------

``tests/faults/reservoir_units_missing.patch`` builds rb_reservoir with 6 units instead of 25. The
model bench takes C_out from rb_reservoir itself, so the slip moves the model as it moves the
transistors. Its ``[[fault]]`` entry names the ripple row, which reruns the regulation bench at
each corner. On a patched copy the regulation bench gave a ripple of 111.8 mV at fast against
80 mV. On the same copy the fit read 7.13 pF of reservoir at fast instead of 29.69 pF, and the
model gave 118.7 mV of ripple (note on the planted reservoir fault).
