Noise figure over the limit at ss, 85 C
=======================================

The first complete core (M1 400 um, R_F 340 ohm, R_L 120 ohm, 2.2 nH) read NF of 5.11 dB
at ss, 85 C against the specification's 4.5 dB, and 4.14 dB at tt. The noise bench's
per-device breakdown at ss, 85 C gave M1 41 %, the buffer's follower and sink 27 %, R_F
12 %, the PMOS source 7 % and the series inductor's loss 4 % of the output noise.

Attempts, each run with ``signoff sim signoff/wilmatch_lna.toml noise --corner ss_hot``:

1. Buffer sink and its vbn diode from L 0.5 um to L 1 um, to lower the sink's g_m per
   current: 5.11 to 4.99 dB.
2. PMOS mirror back to 300 um (it had gone to 600 um for headroom), which lowers its g_m in
   weak inversion: 4.95 dB.
3. M1 and M2 to 600 um, R_L to 100 ohm and R_F to 380 ohm, so M1 carries more current at a
   higher g_m/I_D: 4.37 dB. The series inductor then went from 2.2 to 3.0 nH: 4.23 dB.
4. A 1.8 pF capacitor across the mirror's V_SG, because the ibp sink's noise reached out
   through the 30 times mirror (12 % of the noise at 0.8 GHz), and the follower to 280 um
   at 3.4 mA: 4.10 dB.

Cause: short-channel M1 noise (its share needs an excess noise factor near 1.9 by hand) and
a buffer whose output noise is divided only by the core gain.

The row is met on the schematic after the fourth attempt, with 0.4 dB left for extraction.
