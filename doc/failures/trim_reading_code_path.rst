Readings at written codes disagree with the reading at reset under mismatch
=========================================================================

With ten mismatch samples at ss_cold, four trim runs end 0.37 to 0.60 dB over the target,
where the nominal run ends at +0.23 dB (``signoff sim signoff/wilmatch_lna.toml trim
--corner ss_cold --samples 10`` at commit dfdfe02). In three of them the search turned
back toward the reset code: in sample 3 the reading at code 0 came out 0.44 dB above the
reading at code 3, although the ratio itself falls from 15.06 dB at code 3 to 14.84 dB at
code 0 in that sample (a small-signal deck run by hand on the bench's own files, with the
nodesets of the code-0 write). The reading error of that part is -0.24 dB at the reset code
and +0.41 dB at code 0.

What was checked
----------------

The readings at the reset code hold rst_n low, and the readings at written codes start
their DC solve from nodesets taken at the end of a clocked write. At the nominal corners the
two agree within 0.01 dB (ss_cold -0.230 and -0.220 dB, ff_cold -0.191 and -0.199 dB). The
decks at the reset code simulate the register held in reset; the same runs with the whole
routed register gave the same figures to four decimals in all eleven ff_cold runs and in
ss_cold sample 3, so the held netlist is not the cause. The ratio is monotonic in the code in
every sample, and the bank's steps are too (trim_dac at ss_cold with ten samples).

Tone-off readings at written codes
----------------------------------

With the detector resized for its matching (design failure note 'Test-mode error spread by
the detector's mismatch'), the disagreement shows without mismatch. In the nominal trim run
at ss_cold (``signoff sim signoff/wilmatch_lna.toml trim --corner ss_cold --samples 10 -j 2``
at commit 7473790) the readings at codes 1 and 0 came out 0.30 and 0.23 dB above the reading
at code 3, and the search kept code 3, 0.45 dB over the target. The four DC readings of each
deck show where it comes from:

=====  ===========  ============  ===========  ============
Code   a_on_v       a_off_v       b_on_v       b_off_v
=====  ===========  ============  ===========  ============
3      1.04131      1.03577       1.19107      1.03577
1      1.04138      1.03631       1.18811      1.03577
0      1.04142      1.03631       1.18667      1.03577
=====  ===========  ============  ===========  ============

The tap-a tone-off reading at a written code sits 0.54 mV above det_out's DC value, which the
tap-b tone-off reading and every reading at the reset code give. Against a tap-a rise of
about 5.5 mV that is 0.4 dB of G_t. Sample 1 of the same run shows the same, smaller (0.20 mV,
about 0.14 dB). The tone-off reading is a 5 ns run from a fresh DC solve, and only at written
codes does that solve start from the nodesets of the write, where the detector was off.

Cause
-----

The tone-off readings. Each reading deck ran its tone-off readings for 5 ns from a fresh DC
solve, and that solve stops within ngspice's tolerance (a relative 1e-3, about 1 mV at
det_out) at a point that depends on where it started. Only at written codes does it start
from the nodesets of the write, so only there did the tone-off reading move. With every block
extracted, ss_cold sample 5 read tap a's tone off 0.33 mV above tap b's at code 0, where both
read the same at the reset code; against a tap-a rise of 4.4 mV that made the reading at
code 0 0.15 dB higher than at code 3 although the ratio falls, and the search kept code 3,
0.45 dB over the target (``signoff sim signoff/wilmatch_lna.toml trim --samples 10`` at
commit 0d77620).

Fix
---

Every reading now runs 55 ns and is averaged over its last 5 ns, tone on or off, in the trim's
reading deck and in the testmode bench alike, so det_out settles from wherever the solve left
it. In the same run after the change (commit 3e6455a) the reading errors at the chosen code
and at the reset code agree within 0.01 dB in every ss_cold sample, sample 5 trims to code 0
at +0.27 dB, and the testmode bench reads the same mean error to 0.001 dB, because its readings
are all at the reset code.

What stands
-----------

Both mismatch rows of the trim are met with every block extracted and the longer readings:
ff_cold -0.04 to +0.08 dB and ss_cold +0.15 to +0.38 dB (same run, commit 3e6455a). The
ss_cold parts end near +0.3 dB because most of them trim to code 0, the end of the bank's
range there.
