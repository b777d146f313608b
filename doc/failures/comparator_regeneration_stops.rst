ngspice stops while the comparator regenerates
==============================================

Three runs stopped with "Timestep too small" while a latch of rb_comparator was resolving, and
each stop was reproduced on commit 103426c. Mismatch sample 5 of the regulation bench at
typical stopped at 34.008 us, 8 ns after a falling clock edge. ``make comparator-mismatch``
stopped in the comparator bench of sample 5 at 87.22 us (trouble node ibias) and in the offset
sweep of sample 2 at 28.03 us (trouble node vout). The trouble node that ngspice names is not
where the fault lies (note on clock-edge stops).

Bisection
---------

Each deck was rerun by plain ngspice with the comparator's inner nodes written out. The
diagnostic copy of PSP103 (the kit's source compiled by OpenVAF with one added line that prints
every evaluation with a terminal pair beyond 5 V, never used for a figure) names the devices
that the first iterates of the failed step throw out of range.

.. list-table::
   :header-rows: 1

   * - Run
     - State before the failed step
     - First iterates of the failed step
   * - regulation, sample 5, deck of the sign-off run, stops at 34.0078 us (281 CPU s)
     - vfb 10.8 mV above vrst. The StrongARM's outputs rise together and almost linearly
       (out_fb 0.50 V, out_ref 0.58 V at 34.00784 us), and the steps have grown from 0.1 to
       0.51 ns along that rise. The failed step of 0.9 ns spans the point where the NMOS latch
       pair starts to conduct.
     - out_ref 179 V, out_fb -39 V (the run of the note on clock-edge stops)
   * - offset sweep, sample 2, deck written by the former crossings script, stops at 28.0345 us
     - vout 0.880 V on the slow climb, vfb 0.213 V, vrst 0.200 V. out_fb has won at 0.879 V,
       out_ref creeps up from 0.40 to 0.55 V, the hold latch is half set (dec_hv 0.30 V) and
       the steps are 2.8 to 4.3 ns.
     - out_ref 5.4 V, then tail 25.8 V and dec_mid2 -63 V
   * - comparator bench, sample 5, ``signoff sim ... comparator --corner typ --samples 8``,
       stops at 87.2211 us
     - vout has just ramped from 0 to 2.25 V in 0.5 us and vfb, left high by the ramp, is only
       0.55 V below it, so the input pair is near cut-off. The decision from 87.0 us takes
       220 ns, and the hold latch starts to flip at 87.22 us with steps of 1.7 to 3 ns.
     - With waveforms written the rerun did not stop, but its iterates at 87.2245 us put
       dec_hv_b at -8.5 V, dec_hv at 15.6 V, out_ref at -28.7 V and node_ref at 49.7 V before
       they converged

Cause
-----

While a latch regenerates, its differential mode has a negative conductance gm - go, where gm is
the transconductance of the cross-coupled pair. In a backward-difference step of length h the
Newton matrix holds C/h - (gm - go) for that mode, which is zero when h equals the regeneration
time constant C/(gm - go). ngspice chooses h from the past motion of the nodes. Where the outputs
rise smoothly before the latch pair turns on, or drift slowly at a low current, the step has
grown to the order of that time constant by the time regeneration starts, and the first iterate
of the next step is thrown tens to hundreds of volts away. PSP limits no voltage between
iterates, the following evaluations overflow, and every retry starts from the overflowed
iterate. The first run is the onset at a normal vout. The other two are the slow regimes, at a
vout below the comparator's working range and with the inputs near cut-off.

A deck of the comparator alone makes the rate measurable. It holds rb_comparator with one
sg13g2_inv_1 on dec and on rdy, the stacked clock of the whole-circuit benches, the kit's
mismatch models with seeds 1 to 8 and the sign-off options, and it runs 400 decisions. vout is
an ideal source through 100 Ohm. In the typical case it ramps to 2.7 V in 20 us and then swings
by 0.12 V on a 151 us sine, while vfb - vrst swings by up to 30 mV either side of the nominal
offset. In the low case vout climbs from 0.5 to 1.3 V over 380 us, vrst is vout - 0.9 V and vfb
swings around it in the same way. The deck is kept in the run folder and is not part of the
project.

.. list-table::
   :header-rows: 1

   * - Comparator
     - Typical case, runs that stopped
     - Low case, runs that stopped
     - vout current, typical case, mean of the runs that finished
   * - as on commit 103426c
     - 5 of 8 (seeds 1, 3, 6, 7, 8)
     - 4 of 4
     - 40.4 nA
   * - NMOS latch 0.15/1 um
     - 0 of 4 (seeds 1, 3, 6, 7)
     - 3 of 4
     - 38.9 nA
   * - NMOS latch 0.15/2 um
     - 0 of 4
     - 2 of 4
     - 41.8 nA
   * - NMOS latch 0.4/2 um
     - 0 of 4
     - not run
     - 51.3 nA
   * - 2 fF cap_cmim between the outputs
     - 0 of 4
     - not run
     - 51.7 nA
   * - 6 fF cap_cmim between the outputs
     - 0 of 4
     - not run
     - 70.5 nA
   * - 6 fF cap_cmim from each output to vss
     - 3 of 4
     - not run
     - 68.6 nA
   * - adopted: NMOS latch 0.15/1 um, set devices 0.15/2 um
     - 1 of 8 (seed 6, at 18.04 us, vout 2.43 V on the ramp)
     - 2 of 4
     - 43.4 nA

Slowing the differential mode against the common mode helps at a normal vout. Capacitance from
each output to vss slows both equally and does not. In the low case no change removed the stops,
and on a climb from 0.6 to 3.0 V the 2 fF between the outputs stopped in 4 of 4 runs against 3 of 4
as committed.

The narrow NMOS latch alone broke the hold of the decision. Each set device of the hold latch
dumps the held node's charge into the losing output, and with the weaker pull-down of the losing
side this undid a change of state. In the comparator bench at fast, dec rose only at 87 us
instead of on the 20 mV step at 52 us (``delay_ns`` 35,062) and the offset ramp found no
threshold, and with a 0.15/2 um pair at typical dec stayed low on the offset ramp up to
vrst - vfb = 14 mV. Set devices of 2 um length pass the same charge
slowly enough for the losing side's NMOS to take it.

Fix
---

The NMOS latch pair of the StrongARM is 0.15/1 um instead of 0.4/0.45 um, and the set devices of
the hold latch (``Mdec_n1``, ``Mdec_n3``) are 0.15/2 um instead of 0.15/0.45 um. No device was
added, so a mismatch seed draws the same devices as before. The comparator benches now build
their clock edges from eight stacked sources, as the whole-circuit benches do, after the offset
sweep of sample 6 stopped at a rising edge with the new comparator.

Comparator bench, ``signoff sim signoff/ronboost.toml comparator --corner typ,slow,fast``:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ, before
     - typ, after
     - slow, before
     - slow, after
     - fast, before
     - fast, after
   * - ``ivout_na``
     - 39.70
     - 42.66
     - 41.57
     - 44.43
     - 38.14
     - 41.32
   * - ``delay_ns``
     - 10.34
     - 14.90
     - 16.30
     - 21.82
     - 9.37
     - 14.65
   * - ``offset_mv``
     - 3.72
     - 3.72
     - 3.69
     - 1.89
     - 1.10
     - 3.80
   * - ``vfb_err_mv``
     - 0.36
     - 0.36
     - 0.34
     - 0.34
     - 0.45
     - 0.45
   * - ``rdy_on_v``
     - 2.0403
     - 2.0403
     - 2.0405
     - 2.0405
     - 2.0402
     - 2.0402

The "before" column is commit 103426c, the "after" column commit 067fd84. Regulation at typical
on commit 0d0813d (the circuit change, before the bench clock change, which does not touch the
whole-circuit benches):

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``signoff sim signoff/ronboost.toml regulation --corner typ --samples 0``
     - ``error_mv`` -4.73, ``ripple_mv`` 25.6, ``efficiency_pct`` 34.3, 285 CPU s
   * - ``signoff sim signoff/ronboost.toml regulation --corner typ -j 1``, 8 samples
     - every sample ran to 37 us, ``error_mv`` -11.51 to -2.10, sample 5 -3.24 (376 CPU s)

``make comparator-mismatch MISMATCH_JOBS=2`` on commit 067fd84 (``doc/comparator_mismatch.rst``)
ran the comparator bench of every sample, sample 5 included, and the offset sweep of sample 2,
but the offset sweep of sample 3 stopped at 30.1158 us. That is on the slow climb at vout
0.923 V, 116 ns after a falling edge, where out_fb rises to 0.76 V and out_ref falls from 0.37
to 0.20 V in steps of 1.1 to 2.9 ns. Its rerun with waveforms and the diagnostic copy ran to the
end, but the first iterates at 30.1346 us put out_ref at 5.4 V and out_fb at -1.5 V, so it is
the low case above. The mean swept offset over the 7 samples that finished rose from 4.0 to
5.4 mV, with a standard deviation of 2.7 mV against 4.4 mV.

What still stops
----------------

The change lowers the rate of these stops, it does not remove them. The typical case of the
comparator deck still stopped once in 8 runs, and the low case in 2 of 4, at vout 0.8 to 1.0 V,
below the comparator's working range. The whole-circuit runs pass through that range only in
the powerup bench, and the comparator-mismatch decks climb through it on purpose. A circuit
that ends the stops would keep every latch of the comparator slower than the longest step
ngspice takes (10 ns in the whole-circuit benches, 20 ns in the block benches) or make ngspice
limit the iterates, and neither was found here.

The ready detector
------------------

With the whole-circuit benches at ``chgtol=1e-15`` (note on simulation cost), the comparator
fault's patched powerup at typical stopped at 49.0077 us, 7.7 ns after a falling clock edge. In the
patched copy the loop never pumps past the ready level, so vout drifts down slowly through about
2.05 V, where vfb is within a few millivolts of vdd and the ready StrongARM compares two nearly
equal inputs. The deck from that fault run (``build/signoff/ronboost/faults/comparator_inputs_swapped``
of ``signoff run signoff/ronboost.toml``, its ``.tran`` changed to save every node from 48.95 us)
stopped at the same time. In its last accepted step, of 1.07 ns, out_ref rose from 0.37 to 0.58 V
and the ready latch's outputs ``ready_out_vdd`` and ``ready_out_fb`` from 0.31 to 0.45 V and 0.24
to 0.35 V, so both StrongARMs regenerated within one step. The ready StrongARM still had the
minimum 0.15/0.45 um NMOS pair and set devices that the decision StrongARM had before the fix
above.

.. list-table::
   :header-rows: 1

   * - Ready detector, patched powerup at typ, plain ngspice on the fault run's deck
     - Result
   * - as before, NMOS pair and set devices 0.15/0.45 um
     - stopped at 49.0077 us
   * - NMOS pair ``Mready_latch_n_fb``, ``Mready_latch_n_vdd`` 0.15/1 um
     - stopped at 67.0104 us
   * - NMOS pair 0.15/1 um, set devices ``Mready_n1``, ``Mready_n3`` 0.15/2 um
     - ran to 70 us, 343 CPU s

The last row, the same sizes as the decision StrongARM, went into commit ff3b6db. Its changed
lines of ``circuits/rb_comparator.spice`` are::

    Mready_latch_n_fb ready_out_fb ready_out_vdd vss vss sg13_hv_nmos w=0.15u l=1u ...
    Mready_latch_n_vdd ready_out_vdd ready_out_fb vss vss sg13_hv_nmos w=0.15u l=1u ...
    Mready_n1 ready ready_out_fb ready_out_vdd vss sg13_hv_nmos w=0.15u l=2u ...
    Mready_n3 ready_b ready_out_vdd ready_out_fb vss sg13_hv_nmos w=0.15u l=2u ...

The comparator bench (``signoff sim signoff/ronboost.toml comparator --corner typ,slow,fast
--samples 0``, block benches at ``chgtol=1e-16``) before and after the change:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ, before
     - typ, after
     - slow, before
     - slow, after
     - fast, before
     - fast, after
   * - ``rdy_on_v``
     - 2.0403
     - 2.0404
     - 2.0405
     - 2.0407
     - 2.0402
     - 2.0403
   * - ``delay_ns``
     - 14.90
     - 14.88
     - 21.82
     - 21.82
     - 14.65
     - 14.62
   * - ``offset_mv``
     - 3.72
     - 3.72
     - 1.89
     - 1.89
     - 3.80
     - 3.80
   * - ``ivout_na``
     - 42.66
     - 46.36
     - 44.43
     - 48.21
     - 41.32
     - 44.87

With the longer devices the comparator draws about 3.7 nA more from vout. With 8 mismatch
samples at typical (``--samples 8``) the bench ran every sample to its end before and after the
change, and in both samples 1, 4 and 8 gave no ``offset_mv``, because the measures ``offset_v``
(all three) and ``t_dec_fall`` (samples 1 and 8) found no crossing.

With the new ready latch and ``chgtol=1e-15`` the comparator bench at typical stopped at 87.3027
us, where vout has just stepped to 2.25 V, and 2 of 8 mismatch samples stopped (87.39 and 18.02
us). A rerun of the typical deck by plain ngspice, saving every node from 86.9 us, did not stop
there, so the node that ran away was not seen. In that rerun the hold latch was flipping slowly at
87.30 us (dec_hv_b from 1.71 to 1.51 V in one step of 7.3 ns) with the input pair near cut-off, the
third case of the table above, which is the likely but unshown place of the stop. The two sample
stops were not rerun. The CI run of commit ff3b6db then stopped in two whole-circuit runs at the
decision StrongARM (note on simulation cost, attempt 5), so ``chgtol=1e-15`` was dropped, and the
ready detector went back to its minimum devices with it, because it was changed only for that
tolerance. With the committed options its patched powerup ran to the end in the CI runs of commits
0eeec6b, ab26f79, 35a44d1 and 2c0380c. The ready StrongARM is therefore still the one latch of the
comparator with a fast regeneration.
