Slow wake through the isolator's filter
=======================================

With R1 at L 220 um (about 220 kohm) the wake bench read the gain 10 us after en rose 0.48 dB
under its settled value at ss_hot and 0.45 dB under at ss_cold, against a limit of 0.5 dB. The
other corners read 0.03 to 0.12 dB under. The plan had expected about 0.2 dB at ss_cold.

Cause
-----

In power-down M3 holds the native's gate at vss, and on en rising the gate recharges through
R1 and M2 into C1. At ss_hot the time constant came out at about 3.6 us, not 2.4 us. The
resistor and capacitor both sit at their high corner there, and M2 adds its on-resistance at
1.62 V. At 10 us the gate was still 105 mV low (1.515 V against 1.620 V). vdd_lna followed it
78 mV low, and the supply current was 9.72 mA against 10.29 mA settled. The gain loss per volt
of gate is also about twice the plan's estimate, so both errors pushed the same way.

Fix
---

R1 is halved to L 110 um, so the filter pole moves from about 70 kHz to 140 kHz. Ripple from
10 MHz up is still gone from the gate, and C1 still swamps the native's C_GD, so the
isolator's rejection at 100 MHz read the same within 0.001 dB at every corner (its own
configuration, drawn). With R1 on the schematic the wake row read -0.022 dB at ss_hot and
-0.017 dB at ss_cold. A bypass of R1 during wake-up was not needed.
