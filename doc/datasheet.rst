wilmatch-lna datasheet
======================

wilmatch-lna is a wideband low-noise amplifier for 0.8 to 2.5 GHz on SKY130, made for the
sub-GHz and 2.4 GHz radio of a wireless microcontroller. It takes the antenna's signal from a
50 ohm source at the pad and drives a 300 fF mixer input. A cascoded NMOS common-source core
with resistive shunt-shunt feedback sets the input resistance, and one series inductor with
the pad and gate capacitances forms a pi network that holds the match to the top of the band.
A native NMOS follower makes a quiet local rail from the 1.8 V supply shared with the CPU. A
square-law detector lets a production tester read the gain as two DC voltages.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - rf_in
     - input
     - DC set by the source (no DC path inside), up to -15 dBm
     - RF input from the 50 ohm antenna side, through the pad (350 fF with ESD) and the
       external 3.0 nH series inductor
   * - rf_out
     - output
     - DC 0.36 to 0.54 V
     - to the mixer input, 300 fF; AC-coupled follower
   * - det_out
     - output
     - 0 to vdd
     - detector reading in test mode, for a DC meter of at least 1 Mohm and at most 10 pF
   * - tm_en
     - input
     - CMOS, 0 or vdd
     - test mode; low in normal operation, which opens both taps and turns the detector off
   * - tm_sel
     - input
     - CMOS, 0 or vdd
     - tap select in test mode: low reads rf_in (tap a), high reads rf_out (tap b); a don't-care
       while tm_en is low
   * - clk
     - input
     - CMOS, 0 or vdd, at most 50 MHz
     - clock of the trim register; may stop when no code is written
   * - rst_n
     - input
     - CMOS, 0 or vdd
     - low resets the trim register to code 3 at once; the reset is released on the second
       rising edge of clk after rst_n rises, and the third edge is the first that can write
   * - trim_we
     - input
     - CMOS, 0 or vdd
     - write enable: trim_d is loaded on a rising edge of clk while trim_we is high
   * - trim_d[3:0]
     - input
     - CMOS, 0 or vdd
     - trim code to write, bit 0 the smallest step of R_F
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - shared 1.8 V rail
   * - vss
     - ground
     - 0 V
     - ground and substrate

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Junction temperature
     - -40 to 85 C
   * - Source at rf_in
     - 50 ohm, with a 3.0 nH series inductor of Q 10 at 2.4 GHz (not part of the drawn core)
   * - Load at rf_out
     - 300 fF mixer input
   * - Test-mode tone
     - -25 dBm at 2.4 GHz, available from 50 ohm

Signoff checks the design at five corners: tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C),
ss_cold (ss, 1.62 V, -40 C), ff_cold (ff, 1.98 V, -40 C) and ff_hot (ff, 1.62 V, 85 C, low
resistors and capacitors).

Electrical characteristics
--------------------------

Every figure in this table comes from the sign-off run that CI made at commit 96ac588
(``signoff run signoff/wilmatch_lna.toml``, five corners), at the reset code 3 of the trim. In
the last column, E means the whole circuit with the core, the isolator and the bias
extracted (Magic, capacitance only), the buffer and the detector as schematics with estimated
wire loads, and the decode and trim register as the routed netlist of kit cells. S means the
detector's own bench on its schematic, and M the model against the transistors in the same
run. signoff itself labels every row "met on the schematic", because two blocks are not
drawn yet.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Min (corner)
     - Typ (tt)
     - Max (corner)
     - From
   * - Gain, lowest from 0.8 to 2.5 GHz
     - at least 10 dB
     - 13.18 dB (ff_hot)
     - 15.54 dB
     - 16.21 dB (ss_cold)
     - E
   * - S11, highest from 0.8 to 2.5 GHz
     - at most -8 dB
     - -17.99 dB (tt)
     - -17.99 dB
     - -12.82 dB (ss_hot)
     - E
   * - Noise figure at 2.4 GHz
     - at most 4.5 dB
     - 2.25 dB (ff_cold)
     - 3.12 dB
     - 4.07 dB (ss_hot)
     - E
   * - Supply rejection, 10 to 100 MHz
     - at least 20 dB
     - 25.15 dB (ff_hot)
     - 27.74 dB
     - 28.84 dB (ff_cold)
     - E
   * - Input P1dB at 2.4 GHz
     - at least -20 dBm
     - 
     - -15.49 dBm
     - 
     - E, tt only
   * - Power at 1.8 V, 27 C
     - at most 30 mW
     - 
     - 22.88 mW
     - 
     - E, tt only
   * - Supply current
     - 
     - 7.95 mA (ss_cold)
     - 12.71 mA
     - 15.90 mA (ff_cold)
     - E
   * - Gain at 2.4 GHz in a transient, -30 dBm tone
     - at least 10 dB
     - 13.22 dB (ff_hot)
     - 15.55 dB
     - 16.16 dB (ss_cold)
     - E
   * - Gain at 2.4 GHz after a supply ramp of 10 us or 1 ms
     - at least 10 dB
     - 13.21 dB (ff_hot)
     - 15.54 dB
     - 16.14 dB (ss_cold)
     - E
   * - Phase margin of the feedback loop
     - at least 45 deg
     - 112.1 deg (ff_cold)
     - 137.0 deg
     - 
     - E
   * - DC level of rf_out
     - 
     - 0.359 V (ss_cold)
     - 0.465 V
     - 0.544 V (ff_hot)
     - E
   * - Test-mode gain error, ten mismatch samples a corner
     - within 1.5 dB
     - -0.67 dB (ss_cold)
     - -0.22 to -0.06 dB
     - +0.30 dB (ff_cold)
     - E
   * - Detector rise at tap a for a 15 mV tone
     - plan: at least 5 mV, not met
     - 1.61 mV (ff_hot)
     - 2.29 mV
     - 2.80 mV (ff_cold)
     - S
   * - Detector law error at tap b, 15 to 130 mV
     - at most 0.5 dB
     - 
     - 0.10 dB
     - 0.24 dB (ss_cold)
     - S
   * - Detector supply current when off
     - 
     - 
     - 0.0001 uA
     - 0.0065 uA (ff_hot)
     - S
   * - Model gain at 2.4 GHz less the transistors'
     - within 0.5 dB
     - +0.26 dB (ss_cold)
     - +0.30 dB
     - +0.37 dB (ff_hot)
     - M

The test-mode decode and trim register in the same run: their Icarus bench found 0 failures
in 266 checks and 0 unknown outputs after reset, and the stock OpenROAD flow routed them with
0 violations, a worst setup slack of 3.88 ns and a worst hold slack of 0.14 ns over the slow
and fast corners, with clk at 50 MHz and a 5% derate.

Two figures fall short of a goal. The noise figure misses its stretch goal of 3.5 dB at
ss_hot (4.07 dB) and ff_hot (3.89 dB), while it meets the specification's limit everywhere.
A stretch row is printed and gates nothing. The detector's rise at tap a for a 15 mV tone
stays under the plan's 5 mV floor at every corner. Three recorded attempts and an analysis
show this floor out of reach while the detector's offset node must stay in its follower's
range, and the test-mode error row it serves is met with 0.83 dB of margin. signoff prints it
as unmet, and it stands in ``signoff/pending`` with its best figure.


Curves
------

These curves come from the model (``make sweeps`` at commit 6a9d0f2, every corner, at the
reset code), which agrees with the transistors within 0.37 dB on the gain at 2.4 GHz at every
corner. The shaded band is 0.8 to 2.5 GHz, and the dashed line is the specification's limit.

.. image:: model_gain.png

.. image:: model_s11.png

.. image:: model_nf.png

From the same run, over 0.8 to 2.5 GHz:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, lowest to highest
     - S11, highest
     - NF, highest
     - Gain within 3 dB of its peak
   * - tt
     - 15.85 to 15.98 dB
     - -17.4 dB
     - 3.15 dB
     - 0.18 to 4.70 GHz
   * - ss_hot
     - 16.07 to 16.32 dB
     - -11.0 dB
     - 4.09 dB
     - 0.14 to 4.21 GHz
   * - ss_cold
     - 16.48 to 16.59 dB
     - -12.1 dB
     - 2.70 dB
     - 0.15 to 4.40 GHz
   * - ff_cold
     - 15.01 to 15.19 dB
     - -14.2 dB
     - 2.30 dB
     - 0.21 to 5.05 GHz
   * - ff_hot
     - 13.57 to 13.80 dB
     - -15.9 dB
     - 3.93 dB
     - 0.19 to 4.54 GHz

Every model figure in this table meets the specification's limits at every corner. Note that
the model reads the gain 0.26 to 0.37 dB higher than the transistors, and its S11 at ss_hot
1.8 dB higher than the sp bench's. ``make sweeps`` also writes a Touchstone file a corner into
``build/sweeps``, with S11 in 50 ohm and S21 as the gain into the 300 fF mixer input.

Layout
------

The core with its R_F bank, the isolator and the bias are drawn (Magic, one Tcl script a
block), clean in DRC and LVS, and simulated extracted in every row above. The buffer and the
detector are still schematics with estimated wire loads. The pictures come from ``make
pictures``.

.. list-table::
   :header-rows: 1

   * - Block
     - Layout
   * - lna_core
     - .. image:: layout_lna_core.png
   * - lna_isolator
     - .. image:: layout_lna_isolator.png
   * - lna_bias
     - .. image:: layout_lna_bias.png

Gain trim
---------

The trim sets the feedback resistor R_F from the tester's reading. R_F is a 520 ohm base in
parallel with four legs inside lna_core. Leg k is 2^k units of 16.8 kohm in parallel, in
series with a low-V_T switch of 2^k unit switches that closes while bit k of the code is
low, so the code adds conductance in equal steps as it falls. A higher code gives a higher
R_F, which raises both the core's closed-loop gain and the share of V(rf_in) that reaches the
gate, so the tester's ratio rises with the code by about 0.13 dB a code. R_F carries no DC,
so the trim moves no operating point.

The register resets to code 3 (0011), which gives 384 ohm at tt, the R_F of the design before
the trim, so a part that is never trimmed behaves as that design did and every row above,
judged at the reset code, keeps its margin. The range is mostly upward (three codes down and
twelve up), because the fast, hot corner with low resistors reads about 2 dB under the slow
corners and must come up, while the slow corners come down by a few tenths. The code is
volatile: the register powers up unknown, rst_n loads the reset code, and the system must
write the code that the tester stored after every power-up and every reset.

R_F at each code (trim_dac bench in the CI run at commit 96ac588; at 2.4 GHz, R_F is the series
element of the bank's pi equivalent):

.. list-table::
   :header-rows: 1

   * - Code
     - t[3:0]
     - tt, 1 MHz (ohm)
     - tt, 2.4 GHz (ohm)
     - ss_cold, 1 MHz (ohm)
     - ff_hot, 1 MHz (ohm)
   * - 0
     - 0000
     - 360.3
     - 361.1
     - 417.6
     - 322.5
   * - 1
     - 0001
     - 367.8
     - 368.1
     - 425.4
     - 329.0
   * - 2
     - 0010
     - 375.7
     - 374.4
     - 433.4
     - 335.8
   * - 3 (reset)
     - 0011
     - 383.8
     - 382.0
     - 441.8
     - 342.8
   * - 4
     - 0100
     - 392.4
     - 389.8
     - 450.5
     - 350.2
   * - 5
     - 0101
     - 401.3
     - 397.9
     - 459.5
     - 357.8
   * - 6
     - 0110
     - 410.7
     - 406.6
     - 468.9
     - 365.9
   * - 7
     - 0111
     - 420.5
     - 415.6
     - 478.7
     - 374.2
   * - 8
     - 1000
     - 430.7
     - 425.0
     - 489.0
     - 383.0
   * - 9
     - 1001
     - 441.5
     - 435.2
     - 499.6
     - 392.2
   * - 10
     - 1010
     - 452.9
     - 445.0
     - 510.8
     - 401.9
   * - 11
     - 1011
     - 464.8
     - 456.3
     - 522.4
     - 412.0
   * - 12
     - 1100
     - 477.4
     - 467.6
     - 534.6
     - 422.7
   * - 13
     - 1101
     - 490.7
     - 480.0
     - 547.4
     - 433.9
   * - 14
     - 1110
     - 504.8
     - 493.9
     - 560.8
     - 445.7
   * - 15
     - 1111
     - 519.7
     - 507.9
     - 574.8
     - 458.2

R_F rises at every step, at every corner, at 1 MHz and at 2.4 GHz. The steps grow with the
code, because the legs add conductance (10.6 ohm on average at tt, 7.5 ohm at the bottom
and 14.9 ohm at the top). The largest departure of one step from the mean step is 0.34 to
0.40 LSB over the five corners at 1 MHz, 0.34 to 0.44 LSB at 2.4 GHz, and 0.38 to 0.44 LSB
over ten mismatch samples at tt.

The target of the trim is the tester's own figure, the ratio |V(rf_out)/V(rf_in)| at 2.4
GHz, at 14.46 dB, midway between the highest ratio at code 0 (ss_cold, 14.69 dB) and the
lowest at code 15 (ff_hot, 14.23 dB). The search is the production test's (document
Production test) and reads the detector alone. It lands as below (trim bench in the same
run), with the specification's gain at 2.4 GHz beside it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Ratio, reset code
     - Ratio, trimmed
     - Trimmed less 14.46 dB
     - Gain at 2.4 GHz, reset code
     - Gain at 2.4 GHz, trimmed
     - S11, trimmed
     - NF, trimmed
   * - tt
     - 2
     - 14.53 dB
     - 14.43 dB
     - -0.03 dB
     - 15.57 dB
     - 15.48 dB
     - -17.6 dB
     - 3.15 dB
   * - ss_hot
     - 1
     - 14.63 dB
     - 14.48 dB
     - +0.02 dB
     - 15.81 dB
     - 15.69 dB
     - -13.1 dB
     - 4.13 dB
   * - ss_cold
     - 0
     - 14.91 dB
     - 14.69 dB
     - +0.23 dB
     - 16.23 dB
     - 16.09 dB
     - -13.7 dB
     - 2.74 dB
   * - ff_cold
     - 6
     - 14.06 dB
     - 14.46 dB
     - +0.00 dB
     - 14.76 dB
     - 15.09 dB
     - -14.8 dB
     - 2.17 dB
   * - ff_hot
     - 15
     - 12.76 dB
     - 14.23 dB
     - -0.23 dB
     - 13.23 dB
     - 14.35 dB
     - -13.1 dB
     - 3.44 dB

Over the five corners the trim narrows the tester's ratio from 12.76 to 14.91 dB (2.15 dB)
to 14.23 to 14.69 dB (0.46 dB), and the specification's gain at 2.4 GHz from 13.23 to
16.23 dB (3.00 dB) to 14.35 to 16.09 dB (1.74 dB). The gain keeps more of its spread than
the ratio, because the input network's transfer, which the tester cannot see, differs over
the corners. ss_cold and ff_hot use the ends of the range.

With mismatch, ten samples at ff_cold land between -0.45 and +0.07 dB of the target. At
ss_cold, where the test-mode error spreads most (-0.67 to +0.25 dB), seven samples land
between +0.04 and +0.37 dB and three between +0.51 and +0.60 dB, outside the 0.5 dB window. In those parts
the detector reads the written codes differently from the reset code; the design failure
note 'Readings at written codes disagree with the reading at reset under mismatch' gives
what was checked. The row stands in ``signoff/pending``.

At the ends of the range the match and the loop hold at their worst corners (trim_ends
bench): S11 -13.1 dB at code 0 and -10.4 dB at code 15 (ss_hot), and a phase margin of 101
deg at code 0 (ff_cold) and 122 deg at code 15 (ss_hot). The noise figure is highest at
code 0, 4.17 dB at ss_hot, and falls as R_F rises.

Register interface
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - clk
     - at most 50 MHz; it may stop between writes
   * - Inputs tm_en, tm_sel, trim_we, trim_d
     - change on the falling edge of clk, so they are stable across the rising edge
   * - Write
     - trim_d is loaded on a rising edge of clk while trim_we is high
   * - rst_n low
     - code 3 at once, without a clock; trim_we is ignored
   * - rst_n rising
     - released by a two-flop synchronizer on the second rising edge of clk; the third rising
       edge is the first that can write
   * - Timing (OpenROAD flow, slow and fast, 5% derate)
     - setup slack 3.88 ns, hold slack 0.14 ns

Every figure in this section comes from the same CI run at commit 96ac588, except where it
names another run.

Test mode
---------

With tm_en high the detector is on and tm_sel picks its tap. The tester applies a -25 dBm
tone at 2.4 GHz, reads det_out with the tone on and off at tap a (rf_in) and at tap b
(rf_out), and takes the test-mode gain as 10 log10 of the rise at tap b over the rise at tap a.
The rise is 2.0 to 5.2 mV at tap a and 45 to 131 mV at tap b over the fifty runs of the
testmode bench in the CI run at commit 96ac588. The document Production test gives the procedure, the
readings of a healthy part, the pass limits (9.9 to 16.0 dB) and the trim step.

The decode is combinational, from the standard cells (``rtl/lna_ctrl.sv`` through the stock
OpenROAD flow, with the trim register). With tm_en low, both taps are open and the detector
draws no current, whatever tm_sel is, also when tm_sel floats at power-up.
