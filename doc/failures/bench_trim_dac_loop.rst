Step deck read R_F 4 % high
===========================

The first step deck of the R_F bank read 542.8 ohm at code 15, where the base alone is
520.2 ohm, and every other code about 4 % high too.

Cause
-----

The deck closed the core's loop at DC through 1 H between out and fb, so that the gate sits
at V_GS1, and pushed 1 A of AC into fb. At 1 MHz the gate swings by the drop across C_in,
M1 amplifies that about eight times onto out, and 1 H (6.3 Mohm) still let enough of out's
swing back into fb to add 4 % to the current through R_F.

Fix
---

The DC path is 1 MH, and R_F is no longer read as a drop over an assumed current: the deck
drives fb and then in, takes the Z matrix of the path from fb to the gate, and reads R_F as
the series element of its pi equivalent, -1/y21. Code 15 then reads 520.2 ohm at 1 MHz and
521.2 ohm at 2.4 GHz at tt.
