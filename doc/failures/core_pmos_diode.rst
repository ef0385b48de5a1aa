PMOS current source out of headroom
===================================

The core's PMOS source mirrors the 100 uA of ibp from a diode on vdd_lna. The first diode was
a pfet_01v8 of W 7 um, L 0.5 um. At tt its gate sat at 0.10 V, because the diode needed
V_SG of 1.4 V, and the mirror device had V_DSsat of 0.40 V against 0.68 V of V_DS. At ss,
-40 C and 1.62 V, where vdd_lna is 1.26 V, no NMOS sink can hold 100 uA at the diode's gate.

Cause: the regular pfet_01v8 has |V_T| of about 0.71 V at L 0.35 um and above, and the
diode was far too narrow for its current.

Fix: the diode and mirror are pfet_01v8_lvt at L 0.35 um (W 10 um diode, 30 copies in the
mirror). ibp now sits at 0.75 V at tt and 0.46 V at ss, -40 C (op bench). A later attempt
with a 600 um mirror lowered V_DSsat further but added enough drain capacitance at out to
push S11 at ss, 85 C to -8.1 dB, so the mirror stayed at 300 um.
