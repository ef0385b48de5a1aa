Test-mode spread of several dB at the slow corners
==================================================

With the first detector's switches and squarer scaled down, the test-mode error at tt stayed
within 0.4 dB over ten mismatch samples, but at ss, 85 C it spread from -3.7 to 3.2 dB and at
ss, -40 C one sample gave a negative tap-a reading.

Cause
-----

The mux switches sit at the squarer's gate level (its V_GS, 0.72 V at ss, 85 C). A regular
nfet_01v8 with its gate at 1.62 V and that source level has well under 0.2 V of overdrive
once its body effect is counted, so its on-resistance depends steeply on its own threshold
and differs between the two taps from sample to sample. In the first detector node x also sat
near 0 V, so an offset of one sign drove the NMOS mirror out of saturation.

Fix
---

The series switches are nfet_01v8_lvt of W 2 um, the squarer, its dummy and their bias diode
are nfet_01v8_lvt too, which lowers the gate level, and a standing current holds x near
0.35 V. The test-mode error is now -0.46 to 0.00 dB over all forty samples (testmode bench).
