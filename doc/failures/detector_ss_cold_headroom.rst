Follower out of headroom at ss, -40 C, 1.62 V
=============================================

At ss, -40 C and 1.62 V the first detector read 0.8 mV for an 18 mV rf_in tone, and its
rf_out readings compressed by up to 4 dB.

Cause
-----

The follower MSF (pfet_01v8) needed close to 1 V from gate to source at this corner, so
det_out idled at 1.28 V and the source MPS fell into triode.

Fix
---

MSF is now a pfet_01v8_lvt of W 50 um, L 0.35 um, and node x idles near 0.35 V on a standing
current. The test-mode error at this corner is now -0.46 to -0.13 dB over ten mismatch
samples.
