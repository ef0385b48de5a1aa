R_F bank drawn 0.21 um off its own geometry
===========================================

The first layout of the R_F bank placed the row of 0.69 um units and the switch row at the
points ``xb yb`` and ``xs ys`` and drew every via, strap and poly strip from the generators'
cells as if those points were the cells' lower left corners. ``make layout`` printed
``DRC errors: 59`` for lna_core: metal1 least area, spacing and width around both of the
bank's cells.

Cause
-----

Magic's ``gencell`` places a generated cell so that its bounding box starts 0.21 um west and
south of the point given (the guard ring's outer diffusion reaches past the origin). The
older blocks allow for this in their stripe formulas (``x + 0.57 + 0.48 k`` rather than
``x + 0.78 + 0.48 k``); the bank's formulas were taken from the cells' own coordinates, so
every via and strap sat 0.21 um beside the stripe or pad it was meant for.

Fix
---

The bank's two cells are placed at ``xb + 0.21, yb + 0.21`` and ``xs + 0.21, ys + 0.21``, so
``xb yb`` and ``xs ys`` are the cells' true lower left corners and the formulas in
``runit``, ``sstripe`` and ``sfinger`` hold.
