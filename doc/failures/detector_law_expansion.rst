Square-law expansion at large rf_out tones
==========================================

In the first detector the rf_out reading at 130 mV came out about 0.7 dB above square law at
tt, although a quasi-static average of the squarer's I-V curve predicts less than 0.1 dB.

Cause
-----

Not traced. The gate bias of M1 and M2, node d3 and the divider into g did not move with the
tone, and the mirrors would compress, not expand.

Fix
---

The second detector (low-V_T squarer of 2 um at 10 uA, 0.57 of the tap on g, 20 kohm load
with a standing current) reads within 0.11 dB of square law at tt and within 0.25 dB at every
corner, tap b from 15 to 130 mV against tap a at 18 mV (detector bench, ``law_error_db``).
The cause in the first detector stays untraced.
