ronboost datasheet
==================

ronboost is a regulated charge pump for the IHP SG13G2 process. It supplies the boosted high
level of a low-voltage global-shutter image sensor's reset, shutter, anti-blooming and row-select
lines from one 1.2 V supply. The output is held at the pixel reset level Vrst plus the live
gate-source voltage of a replica of the pixel reset device, about 2.7 V at the typical corner,
and the IP draws about 0.35 uA with no load.

A fixed boosted level has to be set for the slow-corner threshold, so at every other corner the
pump lifts the row lines higher than the pixel needs. ronboost follows the minimum-supply rule of
low-power snapshot imagers instead (Low-Voltage 96 dB Snapshot CMOS Image Sensor with 4.5 nW Power
Dissipation per Pixel, section 2.2, equations 1 and 2): the high level is the reset level plus one
threshold, and here the threshold is tracked by a replica.

How it works
------------

.. code-block:: text

               vdd                                                     vout (33 pF)
                |                                                          |
    clk ──┬──> rb_ctrl ──sr,sb──> rb_phases ──plate, switch──> rb_pump ────┼──> rb_reservoir
          │       ^   (toggles)                 (regulation and boost slices)|
          │       |                                                          ├──> rb_replica ── vfb
          │       └── dec, rdy ── rb_comparator <── vfb, vrst                |        ^ ibias
          │                          ^ supplied from vout ───────────────────┘
          └───────────────────────── clk (decides on the falling edge)
    rst_n ──> rb_ctrl ──> pgood

The loop has no linear amplifier. The replica, an sg13_hv NMOS follower drawn like the pixel
reset device (0.15 um by 0.45 um, bulk on vss) and biased at 30 nA by a 1:3 mirror of ibias, drops
Vout by one Vgs to give vfb. A StrongARM comparator, supplied from vout with its clock lifted by
coupling capacitors, compares vfb with vrst once per clock period on the falling edge of clk and
holds its decision dec. dec is high when vfb is below vrst, so the pump must move. On the next
rising edge the controller either toggles the slice's phase input, so the pump moves by exactly
one edge, or skips the pulse.

The pump has two slices of the same two cross-coupled stages. The regulation slice (1.875 pF a
flying capacitor) moves on each high decision. The boost slice (2.8 pF) helps only during
start-up and at full strength. The NMOS switches sit in isolated p-wells with their bulks on the
stage's low rail, and the two bottom plates of a stage move together in complementary edges, so
that each falling plate is caught by the cross-coupled NMOS gated by the rising one. The output
switches into each stage's upper rail are driven separately through capacitor-coupled level
shifters, and open before the plates move. The reservoir is 33 pF of cap_cmim.

The target is the regulation point, Vrst plus the replica's Vgs at 30 nA in the same die. The
loop keeps the mean Vout within the band, the target plus or minus 75 mV.

Ports
-----

======= ========= ================ ===============================================
Port    Direction Level            Use
======= ========= ================ ===============================================
vdd     supply    1.08 to 1.32 V   the only supply
vss     ground    0 V
clk     input     vdd              1 MHz clock
rst_n   input     vdd              reset, active low
ibias   input     about 0.5 V      10 nA into the pin
vrst    input     1.8 V            pixel reset level, from a source with impedance
vout    output    Vrst + Vgs       the boosted level, on the reservoir
pgood   output    vdd              high once the loop regulates
======= ========= ================ ===============================================

The load is 200 nA DC from vout plus a 1 pF row line switched on from 0 V. Drive vrst through
up to 10 kOhm with up to 1 pF on the pin. The comparator loads vrst with 150 fF of cap_cmim,
equal to the load on vfb.

Modes and timing
----------------

Each clock period runs edge, settle, decide. On the rising edge of clk the controller registers
dec and rdy and toggles sr (and sb) when a slice must move, so every pump edge leaves a flip-flop
a few nanoseconds after the rising edge. The comparator decides on the falling edge, 500 ns after
the last pump edge, when Vout and vfb have settled.

============= ================================ ================================ ========================================
Mode          Entered when                     Regulation slice                 Boost slice
============= ================================ ================================ ========================================
reset         rst_n low                        frozen                           frozen
start-up      rst_n high and rdy low           one edge every period            one edge every period
regulation    rdy high                         one edge after each high dec     frozen
full strength four high decisions in a row     one edge every period            one edge every period, until dec falls
============= ================================ ================================ ========================================

rdy comes from a second comparator in rb_comparator that compares vfb with vdd, so it rises near
Vout = vdd + Vgs, about 2.05 V at typical, below the fast corner's band. Until then the pump runs
open loop. pgood is armed only by a low decision taken after rdy was registered high, and rises
when rdy has then stayed high for 8 periods. It falls on reset, when rdy falls, and after 32
periods in a row with dec high. A row-line step does not drop it.

The controller keeps its state in 8 flip-flops on one clock gated by sg13g2_lgcp_1, with rst_n
as its only asynchronous reset. The gate closes in steady regulation, with pgood high, dec low
and the count cleared.

Clock stops
~~~~~~~~~~~

Regulation and pgood are clocked. While clk is stopped the pump does not move, nothing in the IP
watches Vout, and pgood holds its last state. Vout then falls at the load current plus about
75 nA of the IP's own vout current (the replica's 30 nA and the comparator's 42 nA at typical,
from the crossings record) over the reservoir, about 8 mV/us at 200 nA. After a 20 us stop
Vout is therefore about 150 to 170 mV under its target with pgood still high. Treat pgood as
valid only while clk runs. After the restart the loop decides high and pumps at full strength after four periods,
and pgood stays high through the recovery unless 32 decisions in a row are high.

Performance
-----------

The figures below come from the sign-off run of ``.ci/run`` on a clean clone of commit ab26f79
(``signoff run signoff/ronboost.toml``, verdict SIGNOFF PASS), and the CI run of commit 2c0380c
gave the same figures to the digits shown. The whole circuit is simulated at
transistor level with rb_pump from its extracted layout (x) and the other blocks from their
schematics with estimated wire loads. The model figures (m) come from the real-number model,
fitted at the same corner. The corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, wcs
passives) and fast (ff, 1.32 V, 70 C, bcs passives). The load is 200 nA unless stated.

============================================== ====================== ============ ======== ======== ==========
Parameter                                      Limit                  typ          slow     fast     Source
============================================== ====================== ============ ======== ======== ==========
Mean Vout minus target after power-up, mV      within 75              -6.02        -5.68    -0.51    x
Mean Vout minus target, regulation, mV         within 75              -4.79        -5.57    -1.06    x
Same, 8 mismatch samples, least and most, mV   within 75              -12.1, -1.9                    x
Target (Vrst plus the replica's Vgs), V                               2.702        2.826    2.563    x
Ripple, peak to peak, mV                       at most 80             25.6         15.9     38.2     x
Power efficiency, %                            at least 25            34.3         35.3     26.4     x
Supply current with no load, uA                at most 1.2 at typ     0.351                          x
Start-up from 0 V to the band with pgood, us   at most 120 at slow    47.5         71.5     37.5     x
Droop on a 1 pF row-line step, mV              at most 120            78.9         75.4     83.0     x
Recovery into the band after the step, us      at most 30             0            0        0        x
Model mean Vout minus transistors', mV         within 25              +2.46        -0.34    +3.03    m and x
Largest terminal-pair voltage, V               at most 3.3            2.79         2.89     2.72     x
============================================== ====================== ============ ======== ======== ==========

The stretch goals are 45 % efficiency at typ, which is missed, and 0.6 uA with no load at typ,
which is met. The typ and fast start-up times and the targets come from the same powerup and
regulation runs, the stress figures from the powerup runs. A recovery of 0 us means that the
mean Vout of every clock period after the step stayed in the band.

Output current at the top of the band, both slices, with the extracted rb_pump alone at slow, was
0.766 uA against the 0.7 uA that the headroom budget asks for (``signoff run
signoff/rb_pump.toml``, same CI run).

Crossings
---------

Before the corners were closed, each block bench ran once at the crossings that the ranges
allow: ss at 1.08 V and 0 C with bcs passives (slow_cold_bcs), ff at 1.08 V and 70 C
(fast_hot_1v08) and ff at 1.32 V and 0 C (fast_cold_1v32), all with schematic blocks. The full
record is in the crossings record (``doc/crossings.rst``, written by ``make crossings`` on commit
b68ca87, verdict SIGNOFF OPEN).

========================================================== ======================== ========================
Check                                                      Worst case               Limit
========================================================== ======================== ========================
replica target                                             2.826 V, slow_cold_bcs   at most 3.0 V
Vout at which rdy rises                                    2.120 V, fast_cold_1v32  at most 2.45 V
comparator offset                                          4.43 mV, fast_cold_1v32  within 25 mV
vfb error at a decision                                    0.45 mV, fast_hot_1v08   at most 5 mV
regulation slice charge per edge                           1.161 pC, fast_cold_1v32 at most 1.2 pC
regulation slice current at the held vout                  0.300 uA, fast_hot_1v08  at least 0.37 uA, missed
both slices at the top of the band                         0.583 uA, fast_hot_1v08  at least 0.7 uA, missed
switch junction forward bias, regulation and full strength 0.169 V, fast_cold_1v32  at most 0.3 V
switch junction forward bias, first start-up edges         0.966 V, fast_cold_1v32  at most 0.3 V, missed
device stress                                              2.88 V, slow_cold_bcs    at most 3.3 V
========================================================== ======================== ========================

At slow_cold_bcs and fast_hot_1v08 the pump at 1.08 V sources less than the headroom budget asks
for. The whole circuit still meets its rows at slow_cold_bcs: decks written for that case from
the circuits of commit 223e7ce gave a start-up of 71.5 us, a regulation error of -7.2 mV, 14.6 mV
of ripple, 42.2 % efficiency, 91.0 mV of droop and no recovery time (note on pump headroom at the
crossing).

Energy saved by tracking
------------------------

A regulator with a fixed level must hold the slow corner's target at every corner. At the fast
corner, with 200 nA of load, the model drew 1.780 nJ from vdd over 899 us with the target fixed at
the slow corner's value (2.824 V), and 1.701 nJ with the tracked target (2.564 V), a saving of
4.4 % (``make energy`` at commit 63b7ebf, model figures fitted from the blocks with the extracted
rb_pump). The saving is small for a DC load because a charge pump draws a supply charge that
follows the charge it delivers, not the level. A row-line load, whose charge follows Vout,
saves in proportion to the lower level. That case was not run. See the energy note
(``doc/energy.rst``).

Curves
------

.. figure:: powerup_corners.png

   Vout and pgood powering up from 0 V at typ, slow and fast, with 200 nA of load and rb_pump
   extracted. Made by ``benches/plot.tcl`` from ``signoff sim signoff/ronboost.toml powerup
   --corner C --samples 0`` at commit ab78aed (``make powerup-corners`` runs the same). pgood
   rose at 47.5, 71.5 and 37.5 us.

.. figure:: vout_vs_conditions.png

   Mean Vout and target against temperature at 1.2 V and against supply at 27 C, typical process,
   200 nA. Model figures, fitted at each point from the schematic blocks and the extracted rb_pump
   (``make sweep-conditions`` at commit ece7523). The target falls by about 1.07 mV/C and does not
   move with the supply, because the replica is supplied from Vout. Vout stays within 7 mV of it.

.. figure:: efficiency_vs_load.png

   Efficiency and supply current against load, typical corner. Model figures (``make sweep-load``
   at commit ece7523): 37.6 % and 1.20 uA at 200 nA, 45.1 % at 400 nA, 0.344 uA with no load.
   The model reads a few points high against the transistors, which gave 34.3 % at 200 nA.

.. figure:: rb_pump_layout.png

   rb_pump as drawn, regulation slice on the left and boost slice on the right, 354.8 um by
   71.1 um (``make layout-plot``, see the layout note ``doc/rb_pump_layout.rst``).

The sweeps' tables are in the sweep note (``doc/sweeps.rst``).

Controller
----------

rb_ctrl is ``rtl/rb_ctrl.sv``, synthesised onto sg13g2 cells by ``make ctrl`` for the
transistor-level benches (462 transistors). Its self-checking bench in Icarus runs around the
real-number model and checks every mode above against a reference of the mode table, through
directed sequences and 5,000 periods of random decisions. Its reset test releases rst_n in both
clock phases and on both edges, on the RTL and on the gate-level netlist, and counts unknown
outputs. The stock OpenROAD flow places and routes it at 1 MHz and times it at the slow and fast
libraries with a 5 % derate. The controller's bench, reset test, flow and their results are
described in the controller note (``doc/controller.rst``).

Note that the count of high decisions restarts when pgood rises. Highs taken while pgood arms
count neither towards full strength nor towards the 32-period fall, so full strength can start up
to four periods later than the mode table alone suggests.

Simulating the IP
-----------------

The IP is delivered as ngspice subcircuits. Include, in this order, the blocks and the top cell:

============================ ==============================================================
File                         Contents
============================ ==============================================================
circuits/rb_replica.spice    replica follower and bias mirror
circuits/rb_comparator.spice comparator, ready detector and output level shifters
build/rb_ctrl.spice          controller, built by ``make ctrl`` from ``rtl/rb_ctrl.sv``
circuits/rb_phases.spice     phase generator
circuits/rb_pump.spice       pump, schematic
circuits/rb_reservoir.spice  reservoir
circuits/ronboost.spice      top cell ``ronboost vdd vss clk rst_n ibias vrst vout pgood``
============================ ==============================================================

with the kit's ngspice models (``sg13g2_moshv``, ``sg13g2_moslv``, ``cap_cmim``) and the kit's
standard-cell SPICE. ``benches/ronboost_bench.inc`` is a complete example of the sources around
the top cell.

Build the clock from stacked edges, as ``benches/clock_edges.inc`` does. Each 2 ns edge is the
sum of eight pulse sources of vdd/8, 0.25 ns apart. A testbench with one pulse source for clk
stopped with "Timestep too small" in 3 of 3 whole-circuit runs at typical, while the same decks
with the stacked edges ran to their ends. The stop comes from the kit's flip-flops: when a time
point lands one rounding step short of a single source's breakpoint, ngspice steps about 1 ns into
the edge, and the first Newton iterate drives the cells' internal clock nodes to several volts
below ground, where the PSP model overflows. With a breakpoint every 0.25 ns along the edge, no
step can move the clock by more than vdd/8. Let the clock's high level follow the supply while it
ramps, because a full clock on cells at half supply stopped a run too.

Use these options, which every run in this datasheet used::

    .options method=gear reltol=1e-3 abstol=1e-13 chgtol=1e-16 minbreak=1e-11 trtol=3

Give every MOS instance its junction areas (ad, as, pd, ps), because they default to zero. An
operating point with the supply up does not converge, so start from 0 V with a supply ramp, as
the benches do (0 to vdd in 2 us, rst_n released at 3 us). To start near regulation, precharge
vout through a kit switch and a resistor as ``benches/precharge.inc`` does, and keep vout's rise
under about 0.65 V/us, because a faster rise locks the comparator's coupled clock shifter.

A whole-circuit run (about 600 transistors, most of them in the controller's kit cells) costs
about 7 CPU s for each simulated microsecond, so a power-up of 75 us takes about 9 CPU minutes
(the powerup at typ took 525 CPU s at commit ab78aed, 42,697 time points, with a few other runs
on the machine). Most
time points fall within 25 ns of the clock edges. With many runs on one machine the cost rises by
30 to 50 %. Run with one thread per ngspice process (``set num_threads=1``).

Limitations
-----------

The figures below stay open in ``signoff/pending``, each after three recorded attempts or as
measured only. None of them is a row of the specification.

- The first start-up edges forward-bias a switch junction by 0.87 to 0.91 V at typ, slow and fast
  (pump bench), and each isolated p-well into its shared nBuLay by 0.79 to 0.94 V, against the
  junction rule's 0.3 V. Regulation and full strength meet the rule. The substrate charge of the
  p-well junction is not measured, because the kit's isolbox diode stopped ngspice.
- A slice frozen for long enough that its switch gates leak to the upper rail forward-biases a
  junction by 0.80 to 0.90 V on its next edge (pump_frozen bench).
- At 1.08 V with the ff or ss process and bcs passives, the pump sources less than the headroom
  budget (see Crossings).
- The controller draws 177 nA at typical and 474 nA at fast against budgets of 100 and 330 nA.
- The efficiency stretch goal of 45 % at typical is missed.
- A whole-circuit run costs more CPU time than its budget (see Simulating the IP).

The model has no mismatch, no noise and no supply ramp, and its rdy is a level of Vout. It is
fitted around the regulated target, so its start-up from 0 V is only approximate.
