rb_pump layout
==============

rb_pump is the only drawn block of ronboost. One Magic Tcl script, ``layout/rb_pump.tcl``, places
every device from the kit's generators (``sg13_hv_nmos``, ``sg13_hv_pmos`` and ``cap_cmim``) and
paints the wells, taps and wiring itself, with no router.

.. figure:: rb_pump_layout.png

   rb_pump as written to GDS, regulation slice on the left and boost slice on the right. Made by
   ``make layout-plot`` (``layout/plot.tcl``) from ``layout/rb_pump.tcl`` at commit 1220c81.

Floorplan
---------

The two slices sit side by side and share the supply rails. Each slice is mirrored about its own
core column. The flying capacitors of the a plates lie to the left of the core and those of the
b plates to the right, two units a side in the regulation slice and three in the boost slice, with
stage 1 in the lower row and stage 2 in the upper one. The two phase capacitors of each stage sit
beside the core, one on each side. The plate drivers and the switch phase inverters are placed on
the driver row under the capacitors they drive.

A stage is drawn as follows:

- The cross-coupled nmos pair is one diffusion of four fingers in the order A B B A, with the
  shared source in between. It sits in an isolated p-well: nBuLay (``dnwell`` in Magic) 1.4 um
  around the diffusion and its p-tap, under an n-well ring. The p-well is tied to the stage's low
  rail (vdd in stage 1, the middle rail in stage 2).
- The two output paths share one pmos diffusion of eight fingers, mirrored about the upper rail,
  so the cross-coupled devices sit A B B A and each path's two devices share their m node.
- The n-well ring widens above the pair to hold the output paths, the gate clamps and the two
  holds of the m nodes, and is tied to the stage's upper rail.
- The holds (4 um long pmos, gates on the stage's lower rail) sit in a row above the clamps. Their
  drains drop to the m nodes on metal 5, and their sources join the clamps' rail on metal 3. The nBuLay runs on under it, because the kit's deck would generate
  nBuLay from the wide n-well anyway.

Metal 1 and 2 connect the devices, metal 3 carries the sources and m nodes, metal 4 the supply
trunks and the ta trunk of each stage, metal 5 the bottom plates and TopMetal1 the top plates.

Ports and labelled nets
-----------------------

Every port is labelled on metal in the top cell. The inner nets are labelled too, so a bench can
probe them by their schematic names on the extracted netlist.

============================================ ======================== ==============
Nets                                         Layer                    Place
============================================ ======================== ==============
p1r p2r s1r s2r p1b p2b s1b s2b (ports)      Metal3                   bottom edge
vss, vdd (ports)                             Metal1                   driver row rails
vout (port)                                  Metal4                   top edge
kr*, kb*, s*n                                Metal3                   driver row
tr*a, tb*a                                   Metal4                   ta trunk
tr*b, tb*b, gr*, gb*                         Metal2                   core
mr*, mb*                                     Metal3                   core
midr, midb                                   Metal4                   middle rail
============================================ ======================== ==============

Building and checking
---------------------

You build the GDS with ``make layout`` (also part of ``make all``). It stops
with a message when PDK_ROOT, magic or the script is missing. ``make layout-plot`` renews the
figure above.

The cell is signed off with ``signoff run signoff/rb_pump.toml``. While you work on the script,
``signoff extract signoff/rb_pump.toml rb_pump`` matches the layout in a few seconds and
``signoff run signoff/rb_pump.toml --only drc,lvs`` adds the kit's KLayout rules. The results
below are from ``signoff run signoff/rb_pump.toml`` on commit 1220c81.

================================= ==================================================
Check                             Result
================================= ==================================================
DRC (kit's KLayout decks)         no errors
LVS                               match, 28 nmos, 60 pmos and 28 cap_cmim extracted
Area                              25,397 um2 (354.8 x 71.1 um)
Wiring capacitance                515 fF
pump_current_top, slow            0.768 uA at 2.905 V, against at least 0.7 uA
Fault: one pair's gates crossed   caught by LVS
================================= ==================================================

The row is measured by ``benches/pump_core.sp``, which drives the extracted core alone from ideal
phases and holds vout at the top of the band. A row whose bench instantiates rb_phases or
rb_reservoir is not measured while those blocks have no layout, so the whole pump bench cannot
serve here.

Extracted core in the whole circuit
-----------------------------------

The whole-circuit benches of ``signoff/ronboost.toml`` simulate rb_pump from this layout, with
the capacitance that Magic extracts (``parasitics = "c"``), so ``circuits/rb_pump.spice`` carries
no wire-load estimates and LVS compares the layout with it directly. The other blocks are still
simulated from their schematics with their estimates. The pump bench probes devices by their
schematic names, so it runs with ``signoff sim ... pump --schematic``.
