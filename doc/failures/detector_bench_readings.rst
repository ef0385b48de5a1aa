Bench readings lost between transients
======================================

The first detector bench printed empty values for the tap-a readings and the settling time,
and a later version printed a law error three times the largest single value.

Cause
-----

Each ``tran`` opens a new plot, and vectors made with ``let`` or ``meas`` stay in the plot
where they were made, so the tap-a reading was gone when the law error was computed. In the
later version ``compose laws values $law_1 $law_2 ...`` read the negative values as one
subtraction and made a single number of their sum.

Fix
---

Readings are copied into shell variables (``set dva = "$&dva"``) before the next transient,
and the law errors are composed as ``($law_1) ($law_2) ...``. Settling is now read as the
reading 50 ns after the tone starts against the settled one, which needs no crossing search.
