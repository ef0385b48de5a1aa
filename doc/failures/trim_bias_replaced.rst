Bias trim replaced by a trim of R_F
===================================

The first trim set the core current through a 4-bit current DAC (lna_trim) beside a fixed
75 uA of lna_bias's ibp sink. Built and run on the whole circuit, it moved the tester's
ratio |V(rf_out)/V(rf_in)| at 2.4 GHz by only 0.03 to 0.17 dB over all sixteen codes, so
ff_hot stayed 1.59 dB under the 14.2 dB target at code 15 and tt already sat at code 0
(design failure note 'Trim target out of reach at ff_hot', and the three attempt records
``doc/attempts/trim_error_1.rst`` to ``_3.rst``, which stay as the history of that row).

Cause
-----

The spread the trim must take out is the resistor corner: ff_hot has R_L at its low
corner and reads about 1.9 dB under ss_cold. More core current raises g_m, but it lowers
the input resistance as well, and behind the series inductor a lower gate impedance takes a
smaller share of V(rf_in), so the ratio moves by a third of the core's gain or less.

Fix
---

The trim acts on R_F, which sets both the closed-loop gain and, through
R_in = (R_F + R_L) / (1 + g_m R_L), the share of V(rf_in) that reaches the gate, and both
rise with it. R_F is now a 520 ohm base in parallel with four switched legs inside
lna_core. The code raises R_F from 360 to 520 ohm at tt, and the reset code 0011 gives the
untrimmed 384 ohm. lna_trim and its wire loads are gone, and lna_bias is back to its fixed
sink of four M14 units. On the schematic the trim bench now brings ff_hot to code 15 at
-0.09 dB and ss_cold to code 0 at +0.11 dB of the target (``signoff sim
signoff/wilmatch_lna.toml trim --schematic`` at commit 7bb03a7, provisional target 14.1 dB).
