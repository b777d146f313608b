Pump headroom at the slow and cold crossing with bcs passives
=============================================================

The regulation slice must source at least 0.37 uA at the slow target (headroom budget), and
both slices at least 0.7 uA at the top of the band, while the regulation slice moves at most
1.2 pC an edge at the fast target (charge-per-edge budget). The pump bench meets them at the
slow and fast corners. At the crossing of the slow process (ss, 1.08 V, 0 C) with the bcs
passives it gives the regulation slice 0.314 uA at 2.83 V and both slices 0.621 uA at 2.905 V.
These figures come from ``make crossings`` on commit 223e7ce (Block benches at the crossings,
section Pump). At the slow corner, with wcs
passives, the same bench gives 0.386 and 0.778 uA.

Cause
-----

The charge that a two-stage cross-coupled slice moves in one edge is, for ideal switches,

   q = C (3 vdd - Vout) / 2

where C is one flying capacitor. Each regulation flying capacitor is two cap_cmim of
25 x 25 um, which is 1.883 pF at typ and 1.696 pF at bcs, because the kit scales the area term
by 0.9 and leaves the 40 aF/um perimeter term alone. Both budgets use the bcs passives, so one
capacitance serves both, and the margin that sets the charge is 0.41 V at slow and cold against
1.40 V at fast. The slow and cold charge can therefore be at most 0.293 of the fast charge,
while the two budgets need 0.37 / 1.2 = 0.308. For ideal switches the headroom needs at least
1.805 pF and the charge per edge allows at most 1.714 pF, so no flying capacitance meets both
with the regulation slice alone.

The real slice does worse than the ideal bound, as shown below. It loses 30 to 40 mV of its
margin at every case, mostly to the capacitance of the switches on the top plates, so this
loss costs 9.5 % of the charge at slow and cold and only 2 to 3 % at fast. The measured ratio
is 0.271.

.. list-table::
   :header-rows: 1

   * - Case
     - Held Vout (V)
     - Ideal q (pC)
     - Measured ``q_reg_pc``
     - Margin lost (mV)
   * - typ
     - 2.70
     - 0.847
     - 0.820
     - 29
   * - slow_cold_bcs
     - 2.83
     - 0.348
     - 0.314
     - 39
   * - fast_cold_1v32
     - 2.56
     - 1.187
     - 1.161
     - 31
   * - fast (ff, 1.32 V, 70 C, bcs)
     - 2.56
     - 1.187
     - 1.157
     - 35

A third stage gives q = C (4 vdd - Vout) / 3 and a ratio of 0.548, which is enough. It costs
efficiency, because an N-stage slice draws N + 1 times its output charge from vdd. The ideal
pump efficiency Vout / ((N + 1) vdd) falls from 64.6 to 48.5 % at fast and from 75.0 to
56.3 % at typical. The whole circuit's efficiency at fast is 26.6 % on the schematic
(regulation bench, commit fcc339f) against the specification's 25 % minimum, so it has little
room for that loss. Note also that the specification calls for a two-stage pump.

Attempts
--------

Each attempt is a copy of rb_pump placed in a scratch copy of the project, run through the pump
bench as the crossings script of commit 223e7ce wrote it at slow_cold_bcs, fast_cold_1v32, typ
and the fast corner. The fast corner is run as a plain deck of the same kind with its own
settings, not through ``signoff sim``. ngspice ran at most two decks at a time and no run
stopped. The decks themselves were not kept in the repository, so the lines below are written
again from each attempt's description against ``circuits/rb_pump.spice`` of commit 223e7ce. They
were not rerun in this form. To redo an attempt, replace the named lines of rb_pump and run
the pump bench at the four cases (``make crossings`` runs them).

1. The regulation flying capacitors raised by 17 %, to two cap_cmim of 27 x 27 um each
   (1.977 pF at bcs). The eight lines ``Xcr1a1`` to ``Xcr2b2`` become::

      Xcr1a1 tr1a kr1 cap_cmim w=27u l=27u
      Xcr1a2 tr1a kr1 cap_cmim w=27u l=27u
      Xcr1b1 tr1b kr2 cap_cmim w=27u l=27u
      Xcr1b2 tr1b kr2 cap_cmim w=27u l=27u
      Xcr2a1 tr2a kr1 cap_cmim w=27u l=27u
      Xcr2a2 tr2a kr1 cap_cmim w=27u l=27u
      Xcr2b1 tr2b kr2 cap_cmim w=27u l=27u
      Xcr2b2 tr2b kr2 cap_cmim w=27u l=27u

2. The regulation stage switches twice as wide with the nominal capacitors. The NMOS are 6 um,
   the PMOS 20 um, and the phase coupling caps and switch drivers are doubled with them so that
   the gates swing as before. In both stages (shown for stage 1, stage 2 alike with ``tr2``,
   ``mr2``, ``gr2``, its rails midr and vout)::

      Mr1n1 tr1a tr1b vdd vdd sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
      Mr1n2 tr1b tr1a vdd vdd sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
      Mr1ca mr1a tr1b tr1a midr sg13_hv_pmos w=20u l=0.4u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
      Mr1ga midr gr1a mr1a midr sg13_hv_pmos w=20u l=0.4u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
      Mr1cb mr1b tr1a tr1b midr sg13_hv_pmos w=20u l=0.4u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
      Mr1gb midr gr1b mr1b midr sg13_hv_pmos w=20u l=0.4u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
      Xkr1a gr1a s1rn cap_cmim w=11.3u l=11.3u
      Xkr1b gr1b s2rn cap_cmim w=11.3u l=11.3u

   and the regulation switch drivers::

      Mgr1n s1rn s1r vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
      Mgr1p s1rn s1r vdd vdd sg13_hv_pmos w=2.4u l=0.4u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
      Mgr2n s2rn s2r vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
      Mgr2p s2rn s2r vdd vdd sg13_hv_pmos w=2.4u l=0.4u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u

3. A third stage in the regulation slice, between midr and a new rail upr, with the same
   switches and flying capacitors of two cap_cmim of 20 x 20 um (1.086 pF at bcs) in all three
   stages. The bench copy adds the new devices and nodes to its stress and junction checks.
   Stage 2 moves up to run from upr into vout (its ``midr`` terminals become ``upr``), every
   ``Xcr`` line takes ``w=20u l=20u``, and the new stage is::

      Mr3n1 tr3a tr3b midr midr sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
      Mr3n2 tr3b tr3a midr midr sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
      Mr3ca mr3a tr3b tr3a upr sg13_hv_pmos w=10u l=0.4u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
      Mr3ga upr gr3a mr3a upr sg13_hv_pmos w=10u l=0.4u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
      Mr3cb mr3b tr3a tr3b upr sg13_hv_pmos w=10u l=0.4u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
      Mr3gb upr gr3b mr3b upr sg13_hv_pmos w=10u l=0.4u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
      Mhr3a mr3a midr upr upr sg13_hv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
      Mhr3b mr3b midr upr upr sg13_hv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
      Xcr3a1 tr3a kr1 cap_cmim w=20u l=20u
      Xcr3a2 tr3a kr1 cap_cmim w=20u l=20u
      Xcr3b1 tr3b kr2 cap_cmim w=20u l=20u
      Xcr3b2 tr3b kr2 cap_cmim w=20u l=20u
      Xkr3a gr3a s1rn cap_cmim w=8u l=8u
      Xkr3b gr3b s2rn cap_cmim w=8u l=8u
      Mkr3a gr3a gr3b upr upr sg13_hv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
      Mkr3b gr3b gr3a upr upr sg13_hv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

The third stage's inner rails settle over about ten edges, so the bench's windows, 2 us after
each change, read its charge low and not yet settled (the charge at 2.905 V came out above the
charge at 2.83 V). Attempt 3 was therefore run again with the regulation slice held 15 us longer
at the target before its window (every time from 17 us on, in the ``vhold``, ``vrstr`` and
``vrstb`` sources and in the measures, moved 15 us later, and ``.tran`` extended by 15 us). The same longer deck moves the committed circuit's figures by
less than 0.3 %. A first sizing with 1.6 pF flying capacitors settled at 1.276 pC at fast and
was dropped.

.. list-table::
   :header-rows: 1

   * - Circuit
     - ``i_reg_ua`` slow_cold_bcs
     - ``i_both_ua`` slow_cold_bcs
     - ``q_reg_pc`` fast_cold_1v32
     - ``q_reg_pc`` fast
     - ``q_reg_pc`` typ
     - ``pump_eff_pct`` fast
     - ``pump_eff_pct`` typ
     - ``stress_v``, largest case
   * - budget or limit
     - at least 0.37
     - at least 0.7
     - at most 1.2
     - at most 1.2
     - at most 1.2
     -
     -
     - at most 3.3
   * - committed
     - 0.314
     - 0.621
     - 1.161
     - 1.157
     - 0.820
     - 63.2
     - 72.7
     - 1.977
   * - 1, capacitors +17 %
     - 0.372
     - 0.668
     - 1.359
     - 1.355
     - 0.961
     - 63.4
     - 73.1
     - 1.969
   * - 2, switches twice as wide
     - 0.279
     - 0.580
     - 1.138
     - 1.133
     - 0.791
     - 61.7
     - 70.2
     - 1.973
   * - 3, third stage, bench windows
     - 0.291
     - 0.839
     - 0.845
     - 0.896
     - 0.653
     - 44.4
     - 46.1
     - 1.979
   * - 3, third stage, settled
     - 0.498
     - 0.841
     - 0.940
     - 0.967
     - 0.813
     - 47.5
     - 54.9
     - 1.979

Attempt 1 meets the regulation slice's headroom but breaks the charge per edge by 13 % at
fast, as the analysis predicts, and still misses ``i_both_ua``. Attempt 2 lowers the charge at
every case and most at slow and cold, where the lost margin grows from 39 to 81 mV. The slow
and cold shortfall is therefore set mostly by the switches' capacitance, not their resistance,
and stronger switches cannot bring the slice nearer its ideal bound.

Once settled, attempt 3 meets both budgets at the four cases run, at 92 % of its ideal charge
at slow and cold and 98 % at fast. Its cost was measured in the whole circuit with
``signoff sim signoff/ronboost.toml regulation --corner fast --samples 0 -j 1 --schematic`` in a
clone of commit fcc339f with the attempt's rb_pump in place. Efficiency at fast fell from
26.6 % to 20.6 %, below the specification's 25 %, while regulation (-4.0 mV) and ripple
(31.8 mV) stayed met. A measure on each switch node of the settled deck also shows the third
stage's NMOS forward-biasing their junctions by 0.342 V at fast_cold_1v32 in settled
regulation, past the 0.3 V junction rule, and the first stage's by 0.54 V at slow_cold_bcs
while the inner rails settle.

Outcome
-------

Not fixed. No flying capacitance lets a two-stage regulation slice meet the headroom and
charge-per-edge budgets together at the bcs passives, and the three-stage slice that meets
them breaks the efficiency row at fast. The committed circuit is unchanged and stays the best
figure: ``i_reg_ua`` 0.314 and ``i_both_ua`` 0.621 at slow_cold_bcs, against 0.37 and 0.7 uA.
The slice still covers the 200 nA load and the 72 nA that the replica and comparator draw from
vout at this crossing, but not the budget's margin. The row stays in the pending list.

The whole circuit meets its rows at this crossing. The powerup, regulation and rowline decks
were written for slow_cold_bcs as the crossings script of commit 223e7ce wrote its block decks
(every block from its schematic, circuits of commit 223e7ce), run in plain ngspice on one
thread, and measured by ``benches/measure.tcl``. None stopped. The same runs can now be made
with ``signoff sim crossings/crossings.toml`` after adding those benches to its list.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures
     - CPU s
   * - powerup
     - ``startup_us`` 71.5 (at most 120), ``error_mv`` -5.6, ``pgood_band_mv`` 0
     - 1,022
   * - regulation
     - ``error_mv`` -7.2, ``ripple_mv`` 14.6, ``efficiency_pct`` 42.2
     - 285
   * - rowline
     - ``droop_mv`` 91.0 (at most 120), ``recovery_us`` 0
     - 452

