Square-law expansion at large rf_out tones
==========================================

The rf_out reading at 130 mV comes out about 0.7 dB above square law relative to the small tones, at tt, although a quasi-static average of the squarer I-V curve predicts less than 0.1 dB.

Cause
-----

Not resolved yet. The gate bias of M1 and M2, node d3 and the divider ratio into g were checked and do not move with the tone. Both mirror output conductances would compress, not expand, so the excess is expected in M1 itself at 2.4 GHz (the gate swings 62 mV around 0.72 V) or in its drain node d1.

Fix
---

None in this cut. The next steps are to read the M1 drain current directly in a transient, and to try a lower gate swing on g with a larger gain after the squarer.
