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

Every figure in this table comes from the sign-off run that CI made at commit 1f30baa
(``signoff run signoff/wilmatch_lna.toml``, five corners), at the reset code of the trim. In
the last column, E means the whole circuit with the core, the isolator and the bias
extracted (Magic, capacitance only), the trim, the buffer and the detector as schematics
with estimated wire loads, and the decode and trim register as the routed netlist of kit
cells. S means the detector's own bench on its schematic, and M the model against the
transistors in the same run. signoff itself labels every row "met on the schematic",
because three blocks are not drawn yet.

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
     - 13.21 dB (ff_hot)
     - 15.62 dB
     - 15.98 dB (ss_cold)
     - E
   * - S11, highest from 0.8 to 2.5 GHz
     - at most -8 dB
     - -17.13 dB (ff_hot)
     - -16.34 dB
     - -12.63 dB (ss_hot)
     - E
   * - Noise figure at 2.4 GHz
     - at most 4.5 dB
     - 2.18 dB (ff_cold)
     - 3.02 dB
     - 3.97 dB (ss_hot)
     - E
   * - Supply rejection, 10 to 100 MHz
     - at least 20 dB
     - 25.94 dB (ff_hot)
     - 28.27 dB
     - 29.82 dB (ff_cold)
     - E
   * - Input P1dB at 2.4 GHz
     - at least -20 dBm
     -
     - -15.46 dBm
     -
     - E, tt only
   * - Power at 1.8 V, 27 C
     - at most 30 mW
     -
     - 22.87 mW
     -
     - E, tt only
   * - Supply current
     -
     - 7.96 mA (ss_cold)
     - 12.71 mA
     - 15.89 mA (ff_cold)
     - E
   * - Gain at 2.4 GHz in a transient, -30 dBm tone
     - at least 10 dB
     - 13.24 dB (ff_hot)
     - 15.62 dB
     - 15.93 dB (ss_cold)
     - E
   * - Gain at 2.4 GHz after a supply ramp of 10 us or 1 ms
     - at least 10 dB
     - 13.23 dB (ff_hot)
     - 15.61 dB
     - 15.92 dB (ss_cold)
     - E
   * - Phase margin of the feedback loop
     - at least 45 deg
     - 101.1 deg (ff_cold)
     - 138.5 deg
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
     - -0.54 dB (ss_cold)
     - -0.24 to -0.08 dB
     - +0.48 dB (ff_cold)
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
     - +0.19 dB (ss_cold)
     - +0.23 dB
     - +0.31 dB (ff_hot)
     - M

The test-mode decode and trim register in the same run: their Icarus bench found 0 failures
in 266 checks and 0 unknown outputs after reset, and the stock OpenROAD flow routed them with
0 violations, a worst setup slack of 3.90 ns and a worst hold slack of 0.14 ns over the slow
and fast corners, with clk at 50 MHz and a 5% derate.

Three figures fall short of a goal. The noise figure misses its stretch goal of 3.5 dB at
ss_hot (3.97 dB) and ff_hot (3.80 dB), while it meets the specification's limit
everywhere. A stretch row is printed and gates nothing. The trimmed ratio at ff_hot stays
1.59 dB under the trim's target (see Bias trim below). The detector's rise at tap a for a
15 mV tone stays under the plan's 5 mV floor at every corner. Three recorded attempts and an analysis show this floor out of reach while
the detector's offset node must stay in its follower's range, and the test-mode error row it
serves is met with 0.86 dB of margin. signoff prints it as unmet, and it stands in
``signoff/pending`` with its best figure.


Curves
------

These curves come from the model (``make sweeps`` at commit 5145b15, every corner), which
agrees with the transistors within 0.30 dB on the gain at 2.4 GHz at every corner. The shaded
band is 0.8 to 2.5 GHz, and the dashed line is the specification's limit.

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
     - 15.85 to 16.01 dB
     - -15.8 dB
     - 3.08 dB
     - 0.18 to 4.93 GHz
   * - ss_hot
     - 15.98 to 16.28 dB
     - -11.5 dB
     - 4.01 dB
     - 0.14 to 4.41 GHz
   * - ss_cold
     - 16.18 to 16.37 dB
     - -12.9 dB
     - 2.69 dB
     - 0.15 to 4.61 GHz
   * - ff_cold
     - 15.03 to 15.22 dB
     - -14.3 dB
     - 2.25 dB
     - 0.21 to 5.27 GHz
   * - ff_hot
     - 13.53 to 13.76 dB
     - -16.3 dB
     - 3.87 dB
     - 0.19 to 4.75 GHz

Every model figure in this table meets the specification's limits at every corner. Note that
the model reads the gain about 0.2 dB higher than the transistors. ``make sweeps`` also
writes a Touchstone file a corner into ``build/sweeps``, with S11 in 50 ohm and S21 as the
gain into the 300 fF mixer input.

Layout
------

The core, the isolator and the bias are drawn (Magic, one Tcl script a block), clean in DRC
and LVS, and simulated extracted in every row above. The trim, the buffer and the detector
are still schematics with estimated wire loads. The pictures come from ``make pictures``.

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

Bias trim
---------

The trim sets the core's current from the tester's reading. lna_bias keeps a fixed 75 uA of
the ibp sink, and lna_trim adds a 4-bit current DAC beside it, whose code comes from a
register in lna_ctrl. The core mirrors ibp about 30 times into its PMOS source, so each step
of 3.1 uA moves the core current by about 0.1 mA. The trim touches neither R_F nor R_L, so
the match and the noise move only with g_m.

The register resets to code 8, mid-scale, which draws the ibp of the design before the trim,
so a part that is never trimmed behaves as that design did. The codes run from -24 % to
+21 % of ibp. The upward range stops where the core's PMOS source keeps its headroom at
ss_cold (480.4 mV at code 15 against the op_pmos row's 480 mV). The code is volatile: the
system writes it again after every power-up and every reset, from the value that the tester
stored.

.. list-table::
   :header-rows: 1

   * - Corner
     - ibp, code 0
     - ibp, code 8 (reset)
     - ibp, code 15
     - Step
     - Ratio a code (model)
   * - tt
     - 77.4 uA
     - 102.4 uA
     - 124.2 uA
     - 3.12 uA
     - 0.0105 dB
   * - ss_hot
     - 73.6 uA
     - 97.7 uA
     - 118.7 uA
     - 3.00 uA
     - 0.0187 dB
   * - ss_cold
     - 53.7 uA
     - 71.8 uA
     - 87.6 uA
     - 2.26 uA
     - 0.0157 dB
   * - ff_cold
     - 81.0 uA
     - 107.2 uA
     - 130.0 uA
     - 3.27 uA
     - 0.0044 dB
   * - ff_hot
     - 102.9 uA
     - 134.9 uA
     - 162.9 uA
     - 4.00 uA
     - 0.0089 dB

The DAC is monotonic at every corner, its largest step error is 0.002 LSB, and 0.04 LSB over
ten mismatch samples at tt (trim_dac bench). The last column is the model's ratio at code
15 less that at code 0, over 15 (model bench).

The target of the trim is the tester's own figure, the ratio |V(rf_out)/V(rf_in)| at 2.4
GHz, at 14.2 dB. That is midway between the slow corners' lowest reachable ratio and
ff_cold's highest. The search is the production test's (document Production test) and reads
the detector alone. It lands as below (trim bench), with the specification's gain at 2.4 GHz
beside it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Ratio, reset code
     - Ratio, trimmed
     - Trimmed less 14.2 dB
     - Gain at 2.4 GHz, reset code
     - Gain at 2.4 GHz, trimmed
     - S11, trimmed
     - NF, trimmed
   * - tt
     - 0
     - 14.41 dB
     - 14.32 dB
     - +0.12 dB
     - 15.64 dB
     - 15.59 dB
     - -15.8 dB
     - 3.07 dB
   * - ss_hot
     - 3
     - 14.36 dB
     - 14.26 dB
     - +0.06 dB
     - 15.80 dB
     - 15.74 dB
     - -12.2 dB
     - 4.03 dB
   * - ss_cold
     - 0
     - 14.50 dB
     - 14.37 dB
     - +0.17 dB
     - 16.01 dB
     - 15.91 dB
     - -13.1 dB
     - 2.70 dB
   * - ff_cold
     - 15
     - 14.00 dB
     - 14.02 dB
     - -0.18 dB
     - 14.84 dB
     - 14.84 dB
     - -14.2 dB
     - 2.17 dB
   * - ff_hot
     - 15
     - 12.56 dB
     - 12.61 dB
     - -1.59 dB
     - 13.26 dB
     - 13.24 dB
     - -16.2 dB
     - 3.76 dB

Over the five corners the trim narrows the tester's ratio from 12.56 to 14.50 dB (1.94 dB)
to 12.61 to 14.37 dB (1.76 dB), and over the four corners other than ff_hot from 0.50 dB to
0.34 dB. The specification's gain at 2.4 GHz goes from 13.26 to 16.01 dB to 13.24 to 15.91
dB. Five mismatch samples at ss_cold land between +0.12 and +0.26 dB of the target. ff_hot
misses the project's 0.5 dB window by 1.1 dB: its ratio is set by the low resistor corner,
and a trim of the core current moves the ratio by at most 0.17 dB at any corner, because a
higher g_m also lowers the gate's share of V(rf_in) behind the series inductor.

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
     - setup slack 3.90 ns, hold slack 0.14 ns

Every figure in this section comes from the same CI run at commit 1f30baa.

Test mode
---------

With tm_en high the detector is on and tm_sel picks its tap. The tester applies a -25 dBm
tone at 2.4 GHz, reads det_out with the tone on and off at tap a (rf_in) and at tap b
(rf_out), and takes the test-mode gain as 10 log10 of the rise at tap b over the rise at tap a.
The rise is 2.5 to 5.4 mV at tap a and 45 to 136 mV at tap b over the fifty runs of the
testmode bench in the same CI run. The document Production test gives the procedure, the
readings of a healthy part, the pass limits (10.1 to 16.0 dB) and the trim step.

The decode is combinational, from the standard cells (``rtl/lna_ctrl.sv`` through the stock
OpenROAD flow, with the trim register). With tm_en low, both taps are open and the detector
draws no current, whatever tm_sel is, also when tm_sel floats at power-up.
