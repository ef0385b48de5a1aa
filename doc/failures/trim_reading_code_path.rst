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

Cause
-----

Not found yet. The reading error of a part depends on the path that set its code, and only
with mismatch, which points at the detector: each tap's coupling node floats while its switch
is open, so its DC value comes from where the solve starts, and a part with mismatch between
the squarer and its dummy turns that difference into a reading offset. This has not been
shown by a run.

What stands
-----------

The trim's mismatch row at ff_cold holds (-0.45 to +0.07 dB), and a second row,
``trim_error_mismatch_ss_cold``, runs the same ten samples at ss_cold, where the test-mode
error spreads most in this design (-0.67 to +0.25 dB). It misses (up to +0.60 dB) and stands
in ``signoff/pending``. The detector's matching and its readings are the work that follows
the trim.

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
codes does that solve start from the nodesets of the write, where the detector was off. The
likely mechanism is that the solve stops within ngspice's tolerance (a relative 1e-3, about
1 mV at det_out) at a point that depends on where it started, and 5 ns is too short for
det_out on 10 pF to reach its DC value. This has not yet been shown by a run that changes the
tolerance or lengthens the tone-off readings.

In the same run the ten mismatch samples at ss_cold trim +0.11 to +0.38 dB from the target,
so ``trim_error_mismatch_ss_cold`` is met. The reading errors at the chosen code and at reset
now agree within 0.16 dB in every sample (0.65 dB before).
