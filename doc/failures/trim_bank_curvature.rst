R_F bank steps grow with the code
=================================

The first cut of the bank put R_F at code 3 at 399 ohm instead of the untrimmed 384 ohm,
and its steps ran from 7.6 to 15 ohm, a step error of 0.40 LSB against the 0.5 LSB row
(``trim_dac`` at tt, schematic, during the design of commit d7755b9).

Cause
-----

The first number was an arithmetic slip: the legs were sized for 5.79e-4 S at the reset
code where 1/384 - 1/520 is 6.79e-4 S. The unit is now 3.33 um long in place of 4.14 um, and
code 3 reads 384.0 ohm at tt.

The spread of the steps is the bank's own shape. The legs add conductance, so G is linear in
the code and R_F = 1/G bends upward: each step is R(c) R(c+1) g_lsb. The first and the last
step both toggle the smallest leg alone, so their ratio is (R(14) R(15)) / (R(0) R(1)),
about (520 / 360)^2 = 2.1, whatever the weights of the other legs. The least step error
that any weighting can reach is then (r^2 - 1) / (r^2 + 1), about 0.35 LSB, and binary
weights give 0.40 LSB.

A bank whose resistance is linear in the code puts each leg in its own series section
(R_b in parallel with a switched leg), but for a 520 ohm total the legs then come to 80 to
600 ohm, and switches that are a small part of them are hundreds of microns wide at ss.

Fix
---

The base is held to 520 ohm, just enough for ff_hot to reach the target with its low
resistors, rather than a wider range. The row holds with 0.08 LSB to spare over the ten
mismatch samples at tt (0.38 to 0.42 LSB) and reads 0.37 to 0.40 LSB at the five corners
(``trim_dac`` at commit 7bb03a7, schematic). The tester's steps in dB are flatter than the
steps in ohms, because the ratio's slope falls as R_F rises (0.11 to 0.15 dB a code at tt).
