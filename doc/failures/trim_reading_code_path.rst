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
