Input resistance too high in the first core
============================================

The first core used R_F of 450 ohm and R_L of 120 ohm, as the plan's first budget gave them.
With the wire loads, the bottom plate of C_in and the kit's poly resistor model in place, the
.sp bench at tt read S11 of -11.2 dB, and the real part of Z_in ran from 62 ohm at 0.5 GHz to
75 ohm at 2 GHz. Changing the series inductor between 1.8 and 2.4 nH moved S11 by less than
0.3 dB, so the fault was the resistance and not the resonance.

Cause: g_m R_L was lower than budgeted (8.5 mA in M1, and R_L loaded by the PMOS source and
the cascode), so R_in = (R_F + R_L) / (1 + g_m R_L) came out near 62 ohm.

Fix: M1 and M2 went to 600 um, R_L to 100 ohm (three 300 ohm bars) and R_F to 380 ohm, and
the series inductor was re-centred at 3.0 nH for the larger gate capacitance. With the
buffer and detector in their final form, S11 is -14.8 dB at tt and -10.5 dB at ss_hot
(``signoff run signoff/wilmatch_lna.toml``).
