Buffer sink rows: guard rings 0.17 um apart
============================================

The first build of lna_buffer printed ``DRC errors: 2`` in ``build/layout/lna_buffer.log``.
Magic's reasons were local interconnect spacing (li.3), diffusion spacing (diff/tap.3) and
contact spacing (licon.2), all along one line at y = 9.3 to 9.6 um, from x = 40.9 to 87.4 um:
between the sink's two rows of 35 fingers.

Cause
-----

The two rows were meant to share one side of their guard rings, so the upper row was placed
one ring height above the lower. That height was read from the follower's generated cell
(w 5, l 0.15, 6.57 um between ring centre lines), but at l 1 the generator draws the ring
0.31 um lower (6.26 um), because the gate pads all sit along the bottom. The two rings then
ran side by side 0.17 um apart instead of on top of each other.

Fix
---

The upper row sits 6.26 um above the lower one, read from the sink's own generated cell, so
the two rings overlap exactly and form one shared tap strip. DRC then reads 0 in Magic, and
``signoff run signoff/lna_buffer.toml`` passes KLayout's deck and LVS.
