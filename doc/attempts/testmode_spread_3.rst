Test-mode spread, attempt 3
===========================

Attempt 2 met the window, but with RL at 41 kohm the detector bench missed two of its own
rows at ss_hot (``signoff sim signoff/wilmatch_lna.toml detector --corner ss_hot -j 2``):
``detector_settle`` read 0.132 dB against 0.1 dB, and ``detector_law_mismatch`` read
0.933 dB in sample 1, whose det_out rested at 1.38 V and compressed the 130 mV reading in the
follower.

Change: on top of attempt 2, MPO from W 4.4 to 3.6 um, so x rests near 0.36 V at tt and the
high-offset samples keep the follower's range at 1.62 V; CX from 32 to 16 fF (W and L 2.8 um),
so RL times CX stays as it was with 20 kohm; and the PMOS mirrors MPD1, MPM1A to MPM1C, MPD2
and MPM2 from W 40, L 1 um to W 20, L 0.5 um. With M1 at a few uA at ss_hot the gate area on
d1 set the slowest pole of the reading; a quarter of that area settles it well within 50 ns.
CX and MPO alone brought the settling to 0.105 dB and the law to 0.468 dB at ss_hot; the
smaller mirrors then brought the settling to 0.000 dB at ss_hot (law 0.459 dB in sample 1).

Run: ``signoff sim signoff/wilmatch_lna.toml testmode --samples 10 -j 2`` on the schematic
of the commit that carries these sizes.

Result: the error runs from -0.550 dB (ss_cold sample 2) to -0.063 dB (ff_cold sample 4)
about a mean of -0.232 dB, so every sample lies within 0.32 dB of the mean (-0.318 and
+0.169 dB). These are the sizes kept.

=======  ================  ==========  ===============  =================
Corner   Error, dB         Mean, dB    Tap-a rise, mV   Tap-b rise, mV
=======  ================  ==========  ===============  =================
tt       -0.252 to -0.114  -0.190      3.94 to 4.62     109.2 to 125.2
ss_hot   -0.350 to -0.184  -0.266      3.88 to 4.54     109.4 to 123.4
ss_cold  -0.550 to -0.258  -0.410      4.58 to 6.36     135.7 to 176.9
ff_cold  -0.201 to -0.063  -0.137      3.75 to 4.49     94.4 to 109.8
ff_hot   -0.188 to -0.133  -0.158      2.46 to 2.73     44.7 to 48.9
=======  ================  ==========  ===============  =================
