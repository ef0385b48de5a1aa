Test-mode spread, attempt 2
===========================

Change: on top of attempt 1, the tap switches MSA and MSB from W 2 to 3 um, RL from 33 to
41 kohm (L 35 to 43 um) and MPO from W 5.4 to 4.4 um. The wider switches lose less of the
tap-b swing at ss_cold, where they have the least overdrive, and their threshold spread
moves the path less. Their channel capacitance lowers the tap-a swing on g, so RL rises
again to hold the tap-a reading, and MPO keeps x at rest near 0.45 V at tt.

A first try with the switches at W 4 um (two fingers, the shared drain on g) cut the tap-a
reading at ff_hot to 1.22 mV (detector bench, ff_hot, no mismatch), which no load within
x's range could restore, so 3 um was taken.

Run: ``signoff sim signoff/wilmatch_lna.toml testmode --samples 10 -j 2`` on the schematic
of commit 3379ebb.

Result: the error runs from -0.476 dB (ss_cold sample 2) to -0.065 dB (ff_cold sample 4)
about a mean of -0.205 dB, so every sample lies within 0.28 dB of the mean (-0.271 and
+0.140 dB).

=======  ================  ==========  ===============  =================
Corner   Error, dB         Mean, dB    Tap-a rise, mV   Tap-b rise, mV
=======  ================  ==========  ===============  =================
tt       -0.214 to -0.113  -0.171      3.99 to 4.78     111.6 to 130.6
ss_hot   -0.310 to -0.180  -0.245      3.86 to 4.58     109.0 to 125.6
ss_cold  -0.476 to -0.147  -0.339      4.28 to 6.25     130.0 to 177.4
ff_cold  -0.157 to -0.065  -0.119      3.83 to 4.70     96.3 to 116.0
ff_hot   -0.172 to -0.134  -0.151      2.61 to 2.84     47.8 to 52.0
=======  ================  ==========  ===============  =================
