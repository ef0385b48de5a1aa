Bench readings lost between transients
======================================

The first version of the detector bench printed empty values for the tap a readings and for the settling time.

Cause
-----

Each ``tran`` opens a new plot, and vectors made with ``let`` or ``meas`` stay in the plot where they were made. The tap a reading was taken before the second transient and was no longer visible when the law error was computed. The settling ``meas ... when`` also took a vector name where it needs a number.

Fix
---

The tap a reading and amplitudes are copied into shell variables (``set dva_s = "$&dva"``) before the next transient, and the band limits are passed to ``meas`` as ``$&band_hi`` and ``$&band_lo``.
