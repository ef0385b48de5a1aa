Hand check of the core
======================

Before trusting the benches we work the match, gain and noise of the amplifier by hand at
0.8, 1.6 and 2.4 GHz, from the feedback equations of the resistive shunt-shunt amplifier
with a pi input network (SiGe BiCMOS RF Front-Ends for Adaptive Wideband Receivers,
Section 2.1, Eq. 1, 9 and 10). We read them for a MOS device: C_pi becomes the whole gate
capacitance, the base current terms drop out, and the collector shot noise becomes the
channel noise 4 k T gamma g_m. The hand figures below are for the core as it now stands
(low-V_T M1 of 600 um, cascode of 300 um, R_L 120 ohm, R_F 384 ohm, 3.0 nH) at tt.

Operating point
---------------

The small-signal values come from a ``.op`` of the whole circuit at tt with the device
parameters printed (a scratch deck run through ``signoff sim ... --schematic``, not kept
as a bench, because device parameters exist only on the schematic).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value at tt
   * - I_D, g_m and g_ds of M1
     - 9.01 mA, 120.6 mS, 10.4 mS
   * - g_m and g_ds of the cascode M2
     - 84.0 mS, 6.5 mS
   * - g_m and g_ds of the PMOS source M4
     - 16.2 mS, 1.46 mS
   * - R_F, R_L
     - 384 ohm, 120 ohm
   * - Follower g_m, sink g_m (from its V_DSsat)
     - 46.6 mS, about 30 mS

Node capacitance
----------------

The intrinsic capacitances come from the operating point. The overlap capacitance is the
model's C_GDO times the width (0.24 fF/um for the low-V_T NMOS, 0.25 fF/um for the NMOS,
0.02 fF/um for the low-V_T PMOS), because the operating point reports the intrinsic part
only.

.. list-table::
   :header-rows: 1

   * - Node
     - Parts
     - Schematic, tt
   * - gate
     - C_GG of M1 412 fF, C_in bottom plate 75 fF and wire 30 fF (wire loads)
     - 517 fF to ground, and 150 fF of C_GD of M1 to drain1
   * - drain1
     - junctions of M1 176 fF and M2 171 fF, C_GS of M2 175 fF, overlap of M2 74 fF
     - 596 fF
   * - out
     - junction of M2 90 fF and M4 77 fF, overlap of M2 74 fF and M4 6 fF, the buffer
       through its coupling capacitor 132 fF, wire load 110 fF (stripes 90 fF, straps
       20 fF)
     - 489 fF

The C_GD of M1 sees drain1 swing about g_m1 / g_m2 = 1.4 times the gate, so its Miller part
adds about 360 fF to the gate. drain1 puts a pole near 1 / (2 pi 596 fF / 84 mS) = 22 GHz
into the cascode, which is the 13 degrees of lag near 1 GHz that the first hand check could
not place. The out node is the one that sets the top of the band: with R_L in parallel with
R_F through the loop, its pole sits near 2.7 GHz.

The first circuit was budgeted at 280 fF on out and measured about 0.9 pF from its gain
pole. Most of the difference was the 600 um cascode (its junction and overlap, 330 fF) and
the Miller capacitance at the gate, which the single-pole fit folds into out. Halving the
cascode brought the out node to the figure above.

Input match and gain
--------------------

The input network is the 50 ohm source, the pad (350 fF with 16 fF of detector tap), the
3.0 nH inductor with its 4.5 ohm loss, C_in (9.1 pF) and the gate node. The core is M1 as
g_m1 into drain1, M2 as g_m2 from drain1 to out, the two g_ds, and R_F from out to the gate.
Solving these six nodes at each frequency gives the input impedance and the voltage at out.
The buffer gain is taken from its own bench at tt (0.88 at 0.8 GHz, 0.86 at 2.5 GHz), so the
hand gain is 2 \|v_out\| times the buffer gain for a 1 V EMF.

At low frequency Eq. 1 gives R_in = (R_F + R'_L) / (1 + g_m R'_L) with R'_L = R_L || r_o,P
|| R_cas = 95 ohm, which is 38 ohm. We put R_in below 50 ohm on purpose: over the band the
loop gain falls with the out pole, so R_in rises through 50 ohm toward 2.4 GHz, and the
series inductor with the pad turns the top of the band back toward 50 ohm.

.. list-table::
   :header-rows: 1

   * - Frequency
     - Z_in by hand
     - S11 by hand
     - S11, sp bench
     - Gain by hand
     - Gain, ac bench
   * - 0.8 GHz
     - 47.1 - j10.1 ohm
     - -19.4 dB
     - -19.1 dB
     - 15.8 dB
     - 15.9 dB
   * - 1.6 GHz
     - 59.1 + j7.6 ohm
     - -19.3 dB
     - -21.0 dB
     - 15.7 dB
     - 15.8 dB
   * - 2.4 GHz
     - 75.8 + j6.4 ohm
     - -13.5 dB
     - -15.2 dB
     - 15.4 dB
     - 15.5 dB

The bench figures come from ``signoff sim signoff/wilmatch_lna.toml sp --corner tt`` and
``ac --corner tt`` with the isolator and bias extracted and the core on its schematic. The
hand figures agree within 1.7 dB in S11 and 0.1 dB in gain. The hand network leaves out the
resistors' own capacitance and the loss of C_in, which is why its S11 is the higher one at
1.6 and 2.4 GHz.

Noise
-----

Each noise source is injected into the same six-node network at 2.4 GHz and referred to the
source EMF. The buffer's output noise, 4 k T gamma (g_mf + g_ms) / g_mf^2, is divided by its
gain.

.. list-table::
   :header-rows: 1

   * - Term of F - 1 at 2.4 GHz
     - By hand, gamma = 1
   * - M1 channel noise
     - 0.208
   * - R_F
     - 0.249
   * - Inductor loss
     - 0.097
   * - Buffer
     - 0.081
   * - R_L and the PMOS source
     - 0.058
   * - Sum, and NF
     - 0.693, 2.29 dB

The noise bench reads 2.98 dB at tt (F - 1 = 0.99). The first hand check found that M1
needs gamma near 1.8 to match the kit's short-channel model, and that the buffer term was
three times the hand value. With gamma of 1.8 for M1 the hand sum is 0.86 (2.70 dB). We have
not re-run the per-device breakdown for this core, so the rest of the difference is
unassigned here.

After extraction
----------------

The extracted core (``signoff extract signoff/lna_core.toml lna_core``, capacitance only)
adds the wiring capacitance below to the devices, which the extraction carries with their
model as on the schematic. It replaces the wire loads that the schematic carried until the
core was drawn.

.. list-table::
   :header-rows: 1

   * - Node
     - Budget (wire load on the schematic)
     - Extracted wiring
   * - gate to vss
     - 105 fF (C_in bottom plate 75 fF, wire 30 fF)
     - 139 fF, and 20 fF to drain1
   * - out
     - 110 fF (stripes 90 fF, straps 20 fF)
     - 86.5 fF (27 fF to drain1, 25 fF to vdd_lna, 14 fF to ibp, 12 fF to vss, 8 fF to vcas)
   * - drain1
     - none carried
     - 201 fF, of which 142 fF to vss

Magic also reports 419 fF between in and the gate, from metal over C_in's own plates, in
parallel with the 9.1 pF capacitor, which changes nothing at these frequencies. With the
core extracted the ac and sp benches read 15.6 dB and -16.4 dB at tt (worst 13.2 dB at ff_hot
and -12.6 dB at ss_hot) against 15.5 dB and -15.2 dB on the schematic with its wire loads.

The R_F bank
------------

R_F is a 520 ohm base (R1, 5.73 um poly, 7.9 um long) in parallel with four legs. Leg k is
2^k units of 16.8 kohm (0.35 um poly, 15.9 um long) in parallel, in series with a switch of
2^k low-V_T units of W 2 um, closed while t_nk is high. The conductance is then linear in
the code, G = 1/520 + (15 - code) g_lsb with g_lsb = 1/(16.8 k + 0.9 k) at tt, where 0.9 k is
the unit switch at tt. By hand that gives 360 ohm at code 0, 384 ohm at code 3 and 520 ohm at
code 15. The trim_dac bench reads 360.1, 383.7 and 519.7 ohm at tt, extracted.

The steps grow with the code, because each one is R(c) R(c+1) g_lsb: 7.6 ohm from code 0 to
1 and 14.9 ohm from 14 to 15 against a mean of 10.7 ohm, a step error of 0.40 LSB by hand
and 0.40 LSB in the bench (design failure note 'R_F bank steps grow with the code').

Magic extracts no capacitance of a resistor's body, but the kit's resistor model carries it:
each end of a res_high_po gets 0.106 fF/um² of w_eff (l + 2.08 um) / 2. The benches see it,
schematic and extracted alike, and it is counted here by hand.

.. list-table::
   :header-rows: 1

   * - Part
     - Capacitance, by hand from the kit's model and a .op at tt
     - Where it sits
   * - R1 body (w_eff 5.73 um, l 7.9 um)
     - 6.1 fF
     - half on the gate, half on fb
   * - Unit body (w_eff 0.326 um, l 15.9 um)
     - 0.62 fF a unit, 9.3 fF for fifteen
     - half on fb, half on the unit's leg net
   * - Switch gate, on (0.91 fF/um of W at V_GS 1.1 V)
     - 21.8 fF at the reset code (24 um on), 27 fF at code 0
     - to t_n, which its driver holds at AC ground, split between the leg net and the gate
   * - Switch gate, off (overlap)
     - 0.28 fF/um of W
     - to t_n

The extracted wiring (``signoff extract signoff/lna_core.toml lna_core`` at commit 0ae0fdb)
adds, to each net's total against all other nets:

.. list-table::
   :header-rows: 1

   * - Net
     - Budget
     - Extracted wiring, total (to vss)
   * - fb, less the 3.4 fF it had before the bank
     - 20 fF on out and fb together
     - 10.1 fF (fb 13.5 fF, of which 12.3 fF to vss); out unchanged at 86.5 fF
   * - leg0, leg1, leg2, leg3
     - 60 fF inside the feedback path
     - 2.5, 10.2, 13.2 and 17.6 fF (1.8, 7.9, 9.8 and 12.0 fF to vss), 43 fF in all
   * - gate
     -
     - 595.7 fF, 11 fF more than before the bank (6.3 fF of it to the legs)

Inside the feedback path at the reset code, the leg nets carry the 43 fF of wiring, about
11 fF of the on switches' gate, about 5 fF of switch junction and 4.7 fF of poly body, so
about 64 fF against the plan's 60 fF. The wiring is mostly the grounded strips that keep the
legs apart: without them an open leg coupled into the closed ones and the steps at 2.4 GHz
spread to 0.89 LSB at ss_cold (design failure note on the bank's leg coupling). At 2.4 GHz
each unit's own time constant is 16.8 kohm times about 3 fF, so the units stay resistors
there, and trim_dac reads the steps at 2.4 GHz within 0.44 LSB at every corner.

With mismatch the switches set the spread at ss_cold: there the gate sits 0.86 V over a
source at V_GS1, so the low-V_T switch has little overdrive, and a unit of the largest leg
is 15 % switch. Ten samples at ss_cold read the step error at 1 MHz from 0.37 to 0.49 LSB and
at 2.4 GHz from 0.36 to 1.10 LSB, one sample's midscale step being 1.1 LSB too large at 2.4
GHz (``signoff sim ... trim_dac --corner ss_cold --samples 10`` at commit 0ae0fdb). Every
sample stays monotonic. The merged extraction gives each switch's fingers one mismatch draw,
so this spread is pessimistic. The project's mismatch row for the steps is at tt at 1 MHz,
and no row judges the 2.4 GHz steps with mismatch.

The buffer and the detector, drawn
----------------------------------

The buffer's extraction (``signoff extract signoff/lna_buffer.toml lna_buffer`` at commit
73d5e2c) replaces the 60 fF that its schematic carried on out. The follower sits in its own
p-well over deep n-well, so the well junction now hangs on out as well.

.. list-table::
   :header-rows: 1

   * - Node
     - Budget (wire load on the schematic)
     - Extracted
   * - out (rf_out)
     - 60 fF
     - 109 fF to AC grounds: 64 fF to vdd_lna (about 32 fF of it the p-well junction, 269 um²
       at 0.12 fF/um²), 24 fF to vss, 22 fF to vbn; and 15 fF to the follower's gate, which
       moves with out
   * - follower gate
     - none carried
     - 24 fF to vss, 9 fF to vdd_lna, and 79 fF to in from C_C's plate fringe, in parallel
       with C_C

The gate's wiring lowers the coupling divider at every frequency, which is most of what the
drawn buffer loses: its own bench reads 0.830 at tt and 0.792 at ff_hot against 0.849 and
0.811 for the schematic without its wire load, and 0.78 is the row. The whole amplifier's gain
falls by 0.17 dB at tt and 0.19 dB at ff_hot (13.03 dB there; ac bench at tt and ff_hot with the
buffer extracted and merged, the configuration of commit 050154f). Each extra 80 fF on out costs only about 0.006 of buffer gain at
ff_hot, so rf_out's strap is not where the margin went.

The detector's extraction (``signoff extract signoff/lna_detector.toml lna_detector`` at
commit 28232e3) replaces its four wire loads. Tap a is drawn on CCA's top plate, so the tap-a
wire is the plate itself.

.. list-table::
   :header-rows: 1

   * - Node
     - Budget (wire load on the schematic)
     - Extracted wiring
   * - a (rf_in)
     - 2 fF, within the 20 fF of tap that rf_in may carry
     - 1.2 fF (0.25 fF to vss, 0.96 fF across CCA to na), so rf_in carries CCA's 15.7 fF
       and 1.2 fF, 16.9 fF in all
   * - b (rf_out)
     - 3 fF
     - 1.2 fF
   * - squarer gate g
     - 3 fF
     - 5.4 fF
   * - na, nb (the switches' side of CCA and CCB)
     - none carried
     - 3.5 and 3.6 fF
   * - x (the load)
     - 5 fF
     - 23.0 fF

Every femtofarad on na, nb and g divides the tone against the 16 fF tap capacitors, so the
drawn paths lose more than the schematic's. The testmode bench prints each path's loss at
2.4 GHz from its node to g (``signoff sim signoff/wilmatch_lna.toml testmode --samples 0``
at commit b1ac1ea, every block extracted, and the same with ``--schematic``, where the buffer
and detector carry no wire loads):

.. list-table::
   :header-rows: 1

   * - Corner
     - Path a, schematic (dB)
     - Path a, extracted (dB)
     - Path b, schematic (dB)
     - Path b, extracted (dB)
     - Test-mode error, schematic and extracted (dB)
   * - tt
     - -5.15
     - -6.98
     - -5.19
     - -6.76
     - -0.35, +0.06
   * - ss_hot
     - -4.71
     - -6.55
     - -4.79
     - -6.26
     - -0.46, +0.11
   * - ss_cold
     - -4.73
     - -6.50
     - -4.74
     - -6.22
     - -0.58, -0.09
   * - ff_cold
     - -5.67
     - -7.55
     - -5.69
     - -7.39
     - -0.26, +0.01
   * - ff_hot
     - -5.61
     - -7.58
     - -5.72
     - -7.44
     - -0.29, +0.10

Drawn, each path loses about 1.8 dB more, and path a 0.14 to 0.29 dB more than path b: with
tap a selected, rf_out still reaches g through the grounded nb and the open MSB's
capacitance. The difference raises the detector's ratio by as much, and the
test-mode error moves up by 0.27 to 0.57 dB once extracted; the rest of that move was not
split into its parts. It is much the same in every part, so the trim subtracts it with the
mean reading error, which is taken from the extracted run. The tap-a reading
falls with the path, from 7.3 to 3.6 mV at tt at the testmode bench's -25 dBm. Halving RL
for the detector's offset range (design failure note 'Detector offset at the floor of its
range') then took it to 2.03 mV (the trim bench at the reset code, CI run at commit e4f8317).

Power-down and wake
-------------------

With en low every current source in the design takes its gate from pg or ng, and both sit at
their rails, so the settled supply current is leakage alone. The native follower is the one
large device left on a supply. With its gate at vss it stops at the vdd_lna where its
subthreshold current equals what the core leaks, a few hundred millivolts.

On en rising the reference restarts in well under a microsecond, because the start-up pull-up
only has to lift su past M18's threshold. The isolator's gate is then the slow node. It
charges from vss through R1 and M2 into C1:

    v_gate(t) = vdd (1 - exp(-t / tau)),   tau = (R1 + R_M2) C1

.. list-table::
   :header-rows: 1

   * - R1
     - tau at tt
     - tau at ss_hot
     - gate short at 10 us, ss_hot
     - gain short at 10 us, ss_hot
   * - 220 kohm
     - about 2.4 us
     - 3.6 us (from the wake bench)
     - 105 mV (wake bench)
     - 0.48 dB (wake bench)
   * - 110 kohm
     - about 1.2 us
     - about 1.9 us
     - about 8 mV
     - about 0.04 dB

The ss_hot column for 220 kohm comes from the wake bench's gate at 10 us (1.515 V against
1.620 V), which gives tau from the log of the ratio. That gate voltage comes from the wake
bench's deck run by hand at ss_hot in signoff's run folder, with its settings, at commit
613bd61 before R1 was halved, and the 0.48 dB from signoff sim of the same bench there. The gain falls by about 4.6 dB a volt of
gate there, roughly twice the plan's estimate, because vdd_lna follows the gate one for one
and the core's current falls with it. The 110 kohm column halves tau, which slightly
overstates the gain, since M2's on-resistance does not halve, and uses the same slope. The
wake row of the CI run gives the drawn figures.
