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
least 1 Mohm input resistance and a 10 pF load at most. en is held high until the
power-down step. rst_n is pulsed low once after power-up, which loads the trim register's
reset code 3 without a clock, and is then held high.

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

At the reset code a healthy part reads as below. These are the trim bench's readings at code
3 without mismatch, in the sign-off run that CI made at commit e4f8317 with every block
extracted. Each DC reading should be good to 10 uV, which keeps the tester's own error on G_t
under 0.1 dB at the smallest tap-a rise (1.23 mV at ff_hot, with the two tap-a readings off by
10 uV in opposite directions).

.. list-table::
   :header-rows: 1

   * - Corner
     - V_a,on - V_a,off
     - V_b,on - V_b,off
     - G_t
     - 20 log of rf_out over rf_in (.ac)
   * - tt
     - 2.03 mV
     - 55.9 mV
     - 14.40 dB
     - 14.34 dB
   * - ss_hot
     - 1.94 mV
     - 55.2 mV
     - 14.55 dB
     - 14.44 dB
   * - ss_cold
     - 2.48 mV
     - 72.1 mV
     - 14.63 dB
     - 14.72 dB
   * - ff_cold
     - 2.00 mV
     - 48.8 mV
     - 13.88 dB
     - 13.86 dB
   * - ff_hot
     - 1.23 mV
     - 22.6 mV
     - 12.66 dB
     - 12.56 dB

Pass limits
-----------

The specification asks for a gain of at least 10 dB over the whole band, as 2 v(rf_out) /
EMF, while the tester measures the ratio of rf_out to rf_in at 2.4 GHz only, and it does so
at the reset code, before the trim. The lower limit on G_t is therefore built from two parts,
both from the sign-off run that CI made at commit e4f8317:

- The offset Δ from the ratio to the specification's gain, the lowest over 0.8 to 2.5 GHz,
  at the reset code. It includes the input match and the fall of the gain across the band:
  1.08 dB at tt, 1.19 dB at ss_hot, 1.37 dB at ss_cold, 0.72 dB at ff_cold and 0.48 dB at
  ff_hot (ac bench less the trim bench's ratio at the reset code). The smallest, 0.48 dB, is
  used.
- The test-mode error e = G_t less the ratio, from the testmode bench with ten mismatch
  samples at each of the five corners: -0.12 to +0.29 dB. The largest, +0.29 dB, is used,
  because a reading that is too high lets a weak part pass.

    G_t,min = 10 dB + e_max - Δ_min = 10 + 0.29 - 0.48 = 9.81, rounded up to 9.9 dB

A part that reads 9.9 dB therefore has a true ratio of at least 9.61 dB and a band gain of at
least 10.09 dB. The fifty runs of the testmode bench, which are healthy parts with mismatch,
read G_t from 12.56 dB (ff_hot) to 14.74 dB (ss_cold), so the limit leaves 2.6 dB of room
for yield. The limit was 10.1 dB with the model's offsets and a test-mode error of up to
+0.48 dB (CI at commit 1f30baa), 9.9 dB with the buffer and detector on their schematics
(CI at commit 96ac588), and 9.8 dB with the detector's RL at 41 kohm (CI at commit
cdd099d).

The upper limit of 15.6 dB is not from the specification. It sits 0.86 dB above the highest
healthy reading and catches a tap path that has lost its signal. Two floors on the rises
catch a dead detector: V_a,on - V_a,off at least 0.5 mV (healthy parts at least 1.05 mV in
the same fifty runs) and V_b,on - V_b,off at least 10 mV (healthy parts at least 19.7 mV
there, at ff_hot). Both floors were halved with the detector's RL (design failure note
'Detector offset at the floor of its range').

.. list-table::
   :header-rows: 1

   * - Test
     - Lower limit
     - Upper limit
   * - G_t
     - 9.9 dB
     - 15.6 dB
   * - V_a,on - V_a,off
     - 0.5 mV
     -
   * - V_b,on - V_b,off
     - 10 mV
     -

Power-down
----------

After the trim, the tester checks that the part powers down and wakes with its code. With
the tone off and tm_en and tm_sel both high, it drives en low, waits at least 1 ms, and
measures the supply current. tm_en is held high on purpose, because with en low the decode
must keep the detector off whatever tm_en says. It then raises en, waits at least 10 us, and
reads G_t again (the four readings above).

.. list-table::
   :header-rows: 1

   * - Test
     - Lower limit
     - Upper limit
   * - Supply current 1 ms after en falls, at 25 C
     -
     - 1 uA
   * - G_t after the wake, less G_t at the code kept
     - -0.2 dB
     - +0.2 dB

The wait matters. When en falls, vdd_lna collapses within a microsecond, and the native's
leakage then charges its 20 pF back up towards the settled level over tens of milliseconds, so
the supply current falls slowly. At tt it is 8.0 uA 0.5 us after en falls, 0.66 uA at 10 us,
0.34 uA at 100 us and 0.17 uA at 1 ms, against 0.005 uA settled. At 1 ms it is at most 0.84 uA
(ss_hot) at any corner (power_down bench in the sign-off run of CI at commit e4f8317). The 1 uA
limit, the typical bound of the row pd_current_tt, therefore screens a part in which a bias or
a switch still conducts. The wake takes under 10 us (the wake row, -0.03 to +0.00 dB over the
five corners). The second G_t catches a part whose start-up does not restart the reference,
and a part whose register lost its code. The planted fault ``bias_startup_tied_off`` reads the
gain 39.7 to 43.9 dB low 10 us after en rises at the five corners (planted faults of the same
run).

What a failing part looks like
------------------------------

A part whose core has lost gain reads a low G_t with healthy rises at both taps. The planted
fault with R_F's base at half its length is an example. The model's gain at 2.4 GHz drops
from 15.86 to 13.15 dB at tt, and the transistors' from 15.57 to 12.86 dB (model bench at tt
on the patched copy, commit 6a9d0f2). Such a part still passes the tester, while in
simulation it missed the noise figure at ss_hot (4.79 dB against 4.5 dB, the planted faults
of the CI run at commit e4f8317). The test mode screens gain, not noise.

The other signatures below are worked from the circuit and have not been simulated. A core
with no bias (an open ibp, a stuck start-up) should read a G_t near or below 0 dB. A
detector that does not switch (tm_sel stuck, an open select line) reads the same tap twice,
so G_t sits near 0 dB. A dead detector or an open det_out leaves both rises near zero and
fails the floors. A tap path that has lost its coupling capacitor gives a tiny rise at that
tap, and at tap a that drives G_t far above 15.6 dB.

Trim
----

After the pass and fail readings, the tester trims R_F from the same readings. The register
in lna_ctrl powers up unknown, and the pulse on rst_n at the start loads code 3, so the G_t
above is G_t at code 3. A higher code gives a higher R_F and a higher ratio. The search
reads the detector alone and takes at most three readings:

1. Estimate the ratio as r = G_t - E, with E = +0.066 dB, the mean of G_t less the ratio at
   code 3 over ten mismatch samples at each of the five corners (testmode bench, ``signoff
   sim`` at commit ebdf332, every block extracted, with the detector's RL halved). The fifty
   testmode runs of the CI run at commit e4f8317 give the same mean, +0.066 dB.
2. Take the first step from the model: c1 = 3 - round((r - T) / s), with T = 14.26 dB and s =
   0.124 dB a code, held within 0 to 15. T is taken in the Gain trim section of the document
   datasheet, and s is the model bench's step at tt (``signoff sim`` at commit b1ac1ea, and
   0.124 dB again in the CI run at commit e4f8317). If c1 is 3, stop.
3. Write c1 with rst_n high, clk at no more than 50 MHz and every input changed on a falling
   edge. The register ignores trim_we until the third rising edge of clk after rst_n rises
   (document datasheet, Register interface), so clk first gives two rising edges with
   trim_we low, and trim_d = c1 with trim_we high is held across the third. Wait at least 1
   us and read G_t again (the four readings of steps 1 to 4 above).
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
     - 14.40 dB
     - 14.30 dB
     - -0.02 dB
   * - ss_hot
     - 3
     - 0
     - 14.55 dB
     - 14.33 dB
     - -0.04 dB
   * - ss_cold
     - 3
     - 0
     - 14.63 dB
     - 14.43 dB
     - +0.25 dB
   * - ff_cold
     - 3
     - 6
     - 13.88 dB
     - 14.28 dB
     - -0.00 dB
   * - ff_hot
     - 2
     - 15
     - 12.66 dB
     - 14.15 dB
     - -0.25 dB

These runs come from the trim bench in the CI run at commit e4f8317, which does exactly these
steps on the whole circuit at each corner, every block extracted. Its readings at a written
code simulate the decode with its flip-flops as tie cells holding that code, as the readings
at the reset code do, and the clocked write through the register is simulated for the code
kept. With mismatch, ten samples at ff_cold land within -0.25 to +0.11 dB of T, and ten at
ss_cold within +0.14 to +0.30 dB (document datasheet, Gain trim). The part at -0.25 dB is the
one whose detector offset sits lowest in x's range (its test-mode error is +0.29 dB there).

Window. A part whose ratio is within 0.5 dB of T reads G_t between T + e_min - 0.5 = 13.64 dB
and T + e_max + 0.5 = 15.05 dB after the trim, with e from -0.12 to +0.29 dB as above. The
model's step only sets where the search starts, so its error costs a reading, not accuracy.
The tester logs the code kept and its reading. A part outside the window at a code other
than 0 or 15 points at a trim that did not take (the register not written, or a leg of the
R_F bank open), while a part at code 0 or 15 outside it points at a part beyond the range of
the bank.
