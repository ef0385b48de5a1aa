Isolator filter resistor short in LVS
=====================================

R1 (res_high_po_0p35, L 220 um) is drawn by the kit's generator as one snake of 11 segments.
The first layout asked for segments of 20 um, and ``signoff extract signoff/lna_isolator.toml
lna_isolator`` refused it: L 220 in the schematic against L 217.14 in the layout, 1.3 % short
where LVS allows 1 %.

Cause
-----

Magic's extraction does not count the snake's length as the generator's segment length times
the number of segments. With ten bends it came out 2.86 um short, 0.286 um for each bend.

Fix
---

Segments of 20.26 um (``l 20.26 nx 11 snake 1``), which extract as L 220 and match.

The same rule held when R1 was halved to L 110. Eleven segments of 10.26 um
(11 x 10.26 - 10 x 0.286 = 110.0) extract as L 110 exactly, so the snake keeps its width and
loses half its height.
