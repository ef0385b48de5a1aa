Production test
===============

A tester cannot probe a 2.4 GHz signal at the mixer input, so wilmatch-lna reads its own
gain. The detector is switched to the amplifier's input node (tap a, rf_in) and then to the
mixer input (tap b, rf_out), and the tester reads det_out as a DC voltage with a tone on and
off at each tap. Because the detector squares the tone, the ratio of the two rises is the
power gain from rf_in to rf_out, and the detector's own gain cancels.

Procedure
---------

The part is powered at 1.8 V and its RF input is driven from a 50 ohm source. rf_out stays
on its mixer (or on a 300 fF load in a test socket). det_out is read by a DC meter with at
least 1 Mohm input resistance and a 10 pF load at most.

.. list-table::
   :header-rows: 1

   * - Step
     - tm_en
     - tm_sel
     - Tone at rf_in
     - Reading
   * - 1
     - 1
     - 0
     - -25 dBm, 2.4 GHz
     - V_a,on
   * - 2
     - 1
     - 0
     - off
     - V_a,off
   * - 3
     - 1
     - 1
     - -25 dBm, 2.4 GHz
     - V_b,on
   * - 4
     - 1
     - 1
     - off
     - V_b,off
   * - 5
     - 0
     - x
     - off
     - normal operation

Each reading is taken at least 1 us after the last change of tm_sel or of the tone, because
det_out settles within 50 ns and the detector's bias needs 2 ns to recharge its gate after a
select change. The test-mode gain is

    G_t = 10 log10((V_b,on - V_b,off) / (V_a,on - V_a,off))

The tone-off readings take out the detector's offset, so no calibration of the part is
needed. A -25 dBm tone gives about 20 mV at rf_in and 85 to 115 mV at rf_out, where the
detector is still close to square law (the detector bench holds its law within 0.5 dB up to
130 mV at tap b).

Readings
--------

At the reset code a healthy part reads as below (testmode bench without mismatch, ``signoff
sim signoff/wilmatch_lna.toml testmode --samples 0`` at commit 0ae0fdb, core extracted). Each
DC reading should be good to 25 uV, which keeps the tester's own error on G_t under 0.1 dB at
the smallest tap-a rise.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_a,on - V_a,off
     - V_b,on - V_b,off
     - G_t
     - 20 log of rf_out over rf_in (.ac)
   * - tt
     - 4.30 mV
     - 117.1 mV
     - 14.35 dB
     - 14.53 dB
   * - ss_hot
     - 3.52 mV
     - 97.2 mV
     - 14.41 dB
     - 14.63 dB
   * - ss_cold
     - 3.45 mV
     - 101.3 mV
     - 14.68 dB
     - 14.91 dB
   * - ff_cold
     - 4.90 mV
     - 119.5 mV
     - 13.87 dB
     - 14.06 dB
   * - ff_hot
     - 2.81 mV
     - 51.2 mV
     - 12.61 dB
     - 12.76 dB

Pass limits
-----------

The specification asks for a gain of at least 10 dB over the whole band, as 2 v(rf_out) /
EMF, while the tester measures the ratio of rf_out to rf_in at 2.4 GHz only, and it does so
at the reset code, before the trim. The lower limit on G_t is therefore built from two parts,
both from the sign-off run that CI made at commit 96ac588:

- The offset Δ from the ratio to the specification's gain, the lowest over 0.8 to 2.5 GHz,
  at the reset code. It includes the input match and the fall of the gain across the band:
  1.01 dB at tt, 1.14 dB at ss_hot, 1.30 dB at ss_cold, 0.65 dB at ff_cold and 0.42 dB at
  ff_hot (ac bench less the trim bench's ratio at the reset code). The smallest, 0.42 dB, is
  used.
- The test-mode error e = G_t less the ratio, from the testmode bench with ten mismatch
  samples at each of the five corners: -0.67 to +0.30 dB. The largest, +0.30 dB, is used,
  because a reading that is too high lets a weak part pass.

    G_t,min = 10 dB + e_max - Δ_min = 10 + 0.30 - 0.42 = 9.88, rounded up to 9.9 dB

A part that reads 9.9 dB therefore has a true ratio of at least 9.6 dB and a band gain of at
least 10.02 dB. Healthy parts read from 12.6 dB (the ff_hot ratio with ff_hot's most negative
test error) to 15.2 dB (ss_cold), so the limit leaves 2.7 dB of room for yield. The limit was
10.1 dB with the model's offsets and a test-mode error of up to +0.48 dB (CI at commit
1f30baa).

The upper limit of 16.0 dB is not from the specification. It sits 0.8 dB above the highest
healthy reading and catches a tap path that has lost its signal. Two floors on the rises
catch a dead detector: V_a,on - V_a,off at least 1.0 mV (healthy parts at least 2.0 mV in
the testmode bench of the CI run at commit 96ac588) and V_b,on - V_b,off at least 20 mV
(healthy parts at least 45 mV there).

.. list-table::
   :header-rows: 1

   * - Test
     - Lower limit
     - Upper limit
   * - G_t
     - 9.9 dB
     - 16.0 dB
   * - V_a,on - V_a,off
     - 1.0 mV
     -
   * - V_b,on - V_b,off
     - 20 mV
     -

What a failing part looks like
------------------------------

A part whose core has lost gain reads a low G_t with healthy rises at both taps. The planted
fault with R_F's base at half its length is an example. The model's gain at 2.4 GHz drops
from 15.86 to 13.15 dB at tt, and the transistors' from 15.57 to 12.86 dB (model bench at tt
on the patched copy, commit 6a9d0f2). Such a part still passes the tester, while in
simulation it missed the noise figure at ss_hot (4.78 dB against 4.5 dB, CI at commit
96ac588). The test mode screens gain, not noise.

The other signatures below are worked from the circuit and have not been simulated. A core
with no bias (an open ibp, a stuck start-up) should read a G_t near or below 0 dB. A
detector that does not switch (tm_sel stuck, an open select line) reads the same tap twice,
so G_t sits near 0 dB. A dead detector or an open det_out leaves both rises near zero and
fails the floors. A tap path that has lost its coupling capacitor gives a tiny rise at that
tap, and at tap a that drives G_t far above 16 dB.

Trim
----

After the pass and fail readings, the tester trims R_F from the same readings. The register
in lna_ctrl holds code 3 after power-up or a pulse on rst_n, so the G_t above is G_t at code
3. A higher code gives a higher R_F and a higher ratio. The search reads the detector alone
and takes at most three readings:

1. Estimate the ratio as r = G_t - E, with E = -0.196 dB, the mean of G_t less the ratio at
   code 3 over the five corners (testmode bench, ``signoff sim`` at commit 0ae0fdb).
2. Take the first step from the model: c1 = 3 - round((r - T) / s), with T = 14.46 dB and s =
   0.126 dB a code (the model bench at tt, same commit), held within 0 to 15. If c1 is 3,
   stop.
3. Write c1: rst_n high, trim_d = c1 and trim_we high across one rising edge of clk at no
   more than 50 MHz, every input changed on a falling edge. Wait at least 1 us and read G_t
   again (the four readings of steps 1 to 4 above).
4. Where G_t rose with the code, take the slope from the two readings, else keep s, and work
   out c2 in the same way. If c2 is neither code read so far, write it and read a third time.
5. Keep the code whose G_t - E lies nearest T, write it, and store it: the register is
   volatile, and the system must write the code again after every power-up and every reset.

.. list-table::
   :header-rows: 1

   * - Corner
     - Readings
     - Code kept
     - G_t at code 3
     - G_t at the code kept
     - Ratio at the code kept, less T
   * - tt
     - 2
     - 2
     - 14.35 dB
     - 14.25 dB
     - -0.03 dB
   * - ss_hot
     - 3
     - 1
     - 14.41 dB
     - 14.27 dB
     - +0.02 dB
   * - ss_cold
     - 2
     - 0
     - 14.68 dB
     - 14.47 dB
     - +0.23 dB
   * - ff_cold
     - 2
     - 6
     - 13.87 dB
     - 14.26 dB
     - +0.00 dB
   * - ff_hot
     - 2
     - 15
     - 12.61 dB
     - 14.21 dB
     - -0.23 dB

These runs come from the trim bench in the CI run at commit 96ac588, which does exactly these
steps on the whole circuit at each corner. With mismatch, ten samples at ff_cold keep a code
from 3 to 7 and land within -0.45 to +0.07 dB of T; at ss_cold three of ten land 0.51 to 0.60
dB over T (document datasheet, Gain trim).

Window. A part whose ratio is within 0.5 dB of T reads G_t between T + e_min - 0.5 = 13.29 dB
and T + e_max + 0.5 = 15.26 dB after the trim, with e from -0.67 to +0.30 dB as above. The
model's step only sets where the search starts, so its error costs a reading, not accuracy.
The tester logs the code kept and its reading. A part outside the window at a code other
than 0 or 15 points at a trim that did not take (the register not written, or a leg of the
R_F bank open), while a part at code 0 or 15 outside it points at a part beyond the range of
the bank.
