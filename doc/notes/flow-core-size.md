# Core size of the routed trim logic

## Cause

The stock power grid of the ihp-sg13g2 platform places a TopMetal1 and TopMetal2 ring 4.5 um outside the core, and it needs a core of at least 100 um with 20 um between the core and the die edge. The first floor plan gave `CORE_AREA = 20 20 120 120` in a 140 um die. The flow snaps the core to whole sites (0.48 um) and rows (3.78 um), so the core came out 99.84 x 94.50 um. That run still routed cleanly, but the core was below the size that the ring is meant for.

## Fix

`flow/config.mk` now gives `CORE_AREA = 20 20 125 130` in a 145 x 150 um die, which snaps to a core of 104.64 x 105.84 um (28 rows). The trim logic fills about 13 % of it, so the extra rows only hold fill cells.
