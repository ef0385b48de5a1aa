R_F bank: guard ring vias at the corners and unused gate pads
=============================================================

With the bank's cells in place (``core_layout_bank_offset``), ``make layout`` still printed
``DRC errors: 31`` for lna_core:

- mcon spacing (mcon.2) and metal1 width (met1.1) at the four corners of the unit row's
  guard ring;
- metal1 least area (met1.6) on the bottom gate pads of the switch fingers 3 to 15.

Cause
-----

The unit row was generated with ``viagl viagr viagt viagb`` all at 100: the generator then
puts contacts along all four sides of the ring and two rows of them meet at each corner
closer than mcon.2 allows.

The switch fingers' gate pads alternate between the top and the bottom of the row. Each
switch's fingers are joined by a poly strip and a metal1 strap along the top pads, so the
bottom pads of fingers 3 to 15 carry nothing, and each is a 0.29 by 0.23 um piece of
metal1, below met1.6's least area.

Fix
---

The unit row keeps contacts on its west and east sides only (``viagl 100 viagr 100``), as R_F
and R_L do; its east side goes to the outer ring on metal1, and the switch row's ring goes
there along its bottom side. The unused bottom pads are grown down to 0.355 um, 0.15 um clear
of the ring's metal1. DRC then reads 0.
