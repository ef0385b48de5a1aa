Start-up stays on at the cold corners
=====================================

With the sense device M17 at W 1 um, L 1 um, the loop started but the start-up never let go.
At ff, -40 C, 1.98 V (pull-up L 20 um) the supply current was 172 uA instead of 141 uA, and the
ripple from vdd to vbb reached -9 dB at 10 MHz instead of -27 dB. At ss, -40 C, 1.62 V, with the
pull-up shortened to L 4 um, the supply current was 314 uA instead of 134 uA and vcas sat at
1.52 V instead of 1.19 V.

Cause
-----

The sense device must hold su below the threshold of the injector M18, while its gate only sees
V_GS of the reference diode (0.70 V at ss, -40 C). The pull-up, with the whole supply as V_SG,
beat the small sense device, so su stayed high and M18 kept pulling current out of pg. That
current adds to the loop and leaves a path from vdd to pg, which is where the ripple came from.

Fix
---

The pull-up is weak (two W 0.42 um, L 10 um devices in series) and the sense device is strong
(W 4 um, L 0.5 um). Once started, su sits at 3 to 11 mV at all four corners and M18 carries
well under 1 nA. The bench prints ``su_v`` so that a start-up that stays on is seen.
