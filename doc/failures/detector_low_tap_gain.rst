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
