Detector reading of rf_in too small
===================================

The plan asks that a 15 mV tone at rf_in move det_out by at least 5 mV. The first detector
read 3.5 mV at tt with a 60 kohm load, and 5.0 mV with 95 kohm. The second detector reads
2.3 mV at tt and 1.9 to 2.8 mV at the other corners (detector bench, ``dva_15_mv``).

Cause
-----

Only part of the tap swing reaches the squarer's gate (0.39 in the first detector, 0.57 in
the second), so the rectified current of the rf_in tone is about one thirtieth of the offset
current that mismatch between the squarer and its dummy leaves at node x. The load resistor
turns both into voltage. With 95 kohm the offset alone drove x out of its linear range in
the mismatch samples, and the test-mode error reached 3 dB. With 20 kohm x stays between
0.21 and 0.79 V over the ten samples at ss, -40 C and at ff, -40 C, and the error is within
0.5 dB at every corner.

Fix
---

None yet. The test-mode row was put first, so the load stays at 20 kohm and the 5 mV floor
stays open in the pending list (attempt 2). A larger divider into g, or an offset that does
not scale with the squarer's current, would be needed to raise it.

Third attempt
-------------

With the mirrors drawn as separate devices (so that mismatch reaches each copy), RL was
taken from 21 to 31.5 um (about 30 kohm) and the detector bench run with ten mismatch
samples (``signoff sim signoff/wilmatch_lna.toml detector --corner ss_hot --samples 10``,
then ``--corner ff_cold``). The 15 mV reading rose to 2.30 to 2.98 mV at ss_hot and 3.62
to 4.13 mV at ff_cold, still under 5 mV, while the square-law error reached 1.38 dB in one
ss_hot sample against its 0.5 dB row, because the offset at x moved the reading (det_out
at rest) up to 1.55 V.

Why 5 mV is out of reach here
-----------------------------

The reading is the rectified current times RL, and RL is capped by the offset current
that squarer-to-dummy mismatch leaves at x: over ten samples at 20 kohm x already spans
0.21 to 0.79 V, which is the follower's linear range at 1.62 V. At 20 kohm the ratio of
the rectified current of a 15 mV tone to that offset is about 2.3 mV / 290 mV, so with x
held to its range the reading tops out near 0.29 V times that ratio, about 2 to 3 mV. The
ratio grows only as the gate swing squared and as the square root of the squarer's area.
More gate swing needs a larger coupling capacitor, which the 20 fF tap budget at rf_in
does not allow, and a larger squarer adds gate capacitance that lowers the swing again.
The row stays pending with its best figure (2.8 mV at ff_cold, 1.9 mV at ss_hot, with RL
at 20 kohm), after three attempts. ff_hot, added to the corners later, reads 1.6 mV (the
sign-off run of CI at commit 085f696).
