Hand check of the core
======================

Before trusting the benches we worked the match, gain and noise of the amplifier by hand at
0.8, 1.6 and 2.4 GHz, from the feedback equations of the resistive shunt-shunt amplifier with
a pi input network (SiGe BiCMOS RF Front-Ends for Adaptive Wideband Receivers, Section 2.1,
Eq. 1, 9 and 10). We read them for a MOS device: C_pi becomes the whole gate capacitance
(C_GG of M1 with the Miller part of C_GD, the bottom plate of C_in and the gate wire load),
the base current terms drop out, and the collector shot noise becomes the channel noise
4 k T gamma g_m.

Operating point
---------------

The values come from the op bench at tt (``signoff sim signoff/wilmatch_lna.toml op --corner
tt``) and from a ``.op`` of the same deck with the device parameters printed.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value at tt
   * - I_D and g_m of M1
     - 9.09 mA, 112 mS
   * - g_ds of M1 and M2, g_m of M2
     - 8.2 mS, 7.9 mS, 115 mS
   * - R_F, R_L (poly, with heads)
     - 384 ohm, 100 ohm
   * - PMOS source g_ds and g_m
     - 1.56 mS, 15.6 mS
   * - Cascode output resistance (1 / g_ds2) (1 + g_m2 / g_ds1)
     - 1.9 kohm
   * - R'_L = R_L || r_o,P || R_cas
     - 82.7 ohm
   * - Gate capacitance: C_GG of M1, C_in bottom plate, wire
     - 453 + 75 + 30 = 558 fF
   * - Follower g_m and output conductance
     - 46.6 mS, 2.5 mS

Input resistance
----------------

Eq. 1 gives

    R_in = (R_F + R'_L) / (1 + g_m R'_L) = (384 + 82.7) / (1 + 0.112 x 82.7) = 45.3 ohm,

so S11 at low frequency would be 20 log10(4.7 / 95.3) = -26 dB. The pi network is the pad
(370 fF with the detector tap), the 3.0 nH series inductor with its 4.5 ohm loss, C_in
(9.1 pF) and the gate. Taking the gate node as R_F / (1 - A) in parallel with 558 fF, where
A is the core gain with 200 fF at out (our estimate from junction areas and the wire load),
and working the series and shunt elements in turn:

.. list-table::
   :header-rows: 1

   * - Frequency
     - Z_in by hand
     - S11 by hand
     - S11 simulated
   * - 0.8 GHz
     - 47.7 - j14.0 ohm
     - -16.8 dB
     - -18.5 dB
   * - 1.6 GHz
     - 52.9 + j3.4 ohm
     - -27.3 dB
     - -17.9 dB
   * - 2.4 GHz
     - 63.0 + j13.0 ohm
     - -15.8 dB
     - -14.6 dB

The hand figures follow the simulation at the band edges. In mid-band the hand network is
matched almost exactly, which the simulation is not, because the core gain falls faster in
simulation than with 200 fF at out (see below).

Gain
----

At low frequency Eq. 9 reduces to the divider at the input times the core gain
-(g_m - 1/R_F)(R_F || R'_L) and the buffer. By hand the core gain is 7.46 and the simulation
gives 7.21 at 10 MHz, which is within 4 %. At RF the simulated core gain falls to 6.6 at
1 GHz with 21 degrees of extra phase lag. Part of that lag sits in the cascode: the drain
current of M2 lags the gate by 13 degrees at 1 GHz while that of M1 lags by 1.7 degrees, and
the cascode node swings 1.26 times the gate because M2 has only 7.9 mS of g_ds against
115 mS of g_m. We have not yet traced the rest device by device. The buffer loses more than
the hand estimate too: the coupling divider gives 0.90 and the follower 0.90 at 2.4 GHz.

.. list-table::
   :header-rows: 1

   * - Frequency
     - Gain by hand
     - Gain simulated (ac bench)
   * - 0.8 GHz
     - 15.9 dB
     - 14.9 dB
   * - 1.6 GHz
     - 16.0 dB
     - 14.7 dB
   * - 2.4 GHz
     - 15.8 dB
     - 14.4 dB

Noise
-----

Eq. 10, read for a MOS device and with the finite core gain kept, splits the noise factor
into terms. The drain noise current of M1, and that of R'_L, reach the source EMF through
(1 + R_S / R_F) / (g_m - 1 / R_F) = 10.2 ohm, with Eq. 10's input-pole factor
|1 + j omega (R_S || R_in) C_gate|^2 on top. The feedback resistor's noise current reaches it
through R_S (1 + 10.2 / R_S). The buffer's noise (follower 4kT gamma / g_mf, sink
4kT gamma g_ms / g_mf^2) is divided by the gain to rf_out, and the inductor's loss adds
R_ser / R_S.

.. list-table::
   :header-rows: 1

   * - Term of F - 1 at 2.4 GHz
     - By hand (gamma = 1)
     - Simulated share
   * - M1 channel noise
     - 0.248
     - 0.443
   * - R_F
     - 0.189
     - 0.259
   * - Buffer
     - 0.067
     - 0.209
   * - Inductor loss
     - 0.090
     - 0.101
   * - R_L and the PMOS source
     - 0.056
     - 0.063
   * - NF
     - 2.18 dB
     - 3.23 dB

The simulated shares come from the per-device output noise of the noise bench at tt, scaled
to F - 1 = 1.105. The inductor, the load and, within 30 %, R_F agree. M1 needs gamma of
about 1.8 to match, which is the short-channel excess noise of the kit's model at L 0.15 um.
The buffer term is three times the hand value because the real buffer gain is lower and the
sink's noise is larger than in the hand model. The simulated NF is 3.47, 3.26 and 3.23 dB at
0.8, 1.6 and 2.4 GHz. It rises at 0.8 GHz, where the flicker noise of M1 still shows.
