Stock flow stops at the power grid on a small core
==================================================

The first run of rb_ctrl through the stock flow stopped at the power grid, before placement::

    [ERROR PDN-0185] Insufficient width (52.92 um) to add straps on layer TopMetal2 in grid
    "grid" with total strap width 40.0 um and offset 13.6 um.

Cause
-----

The floorplan was sized from the cells, with ``CORE_UTILIZATION = 25`` and the platform's
``CORE_MARGIN`` of 17.5 um, which gave a core about 53 um wide. The platform's grid places
TopMetal1 and TopMetal2 straps 75.6 um apart from an offset of 13.6 um inside a ring of 5 um
wires, and it cannot fit them into a core of that width. The grid is the platform's own, so it
is kept as it is.

Fix
---

The floorplan is given as a fixed die and core in ``flow/config.mk``, which replaces the
``CORE_UTILIZATION`` line::

    export DIE_AREA      = 0 0 110 110
    export CORE_AREA     = 17.5 17.5 92.5 92.5

The core is then 75 um square. The flow ran to its end with no routing violation, and the cells
fill about a fifth of the core. The cells need far less than the core, so the area that the
datasheet gives is the cell area, not the die.
