Follower out of headroom at ss, -40 C, 1.62 V
=============================================

At ss, -40 C and 1.62 V the rf_in reading falls to 0.8 mV for an 18 mV tone, and the rf_out readings compress by up to 4 dB.

Cause
-----

The follower MSF needs close to 1 V from gate to source at this corner, so det_out idles at 1.28 V with node x at 0.3 V. That leaves the source MPS in triode, and the follower no longer tracks x.

Fix
---

Not fixed in this cut. The idle level of x must come down (it sits at 0.3 V from the mismatch of the two mirror paths), or the follower needs a lower threshold, for example a wider device at lower current density.
