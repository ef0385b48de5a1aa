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
     - DC 0.36 to 0.60 V over the operating conditions, without mismatch (Modes)
     - to the mixer input, 300 fF; AC-coupled follower
   * - det_out
     - output
     - 0 to vdd
     - detector reading in test mode, for a DC meter of at least 1 Mohm and at most 10 pF
   * - en
     - input
     - CMOS, 0 or vdd
     - high runs the amplifier; low powers it down to leakage, with the detector and both taps
       off whatever tm_en says, while the trim register keeps its code (Modes)
   * - tm_en
     - input
     - CMOS, 0 or vdd
     - test mode; low in normal operation, which opens both taps and turns the detector off;
       ignored while en is low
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

Modes
-----

en selects between running and power-down, and tm_en selects test mode while the amplifier
runs. Nothing in either change needs clk, and en may change at any time.

.. list-table::
   :header-rows: 1

   * - Mode
     - en
     - tm_en
     - What runs
     - Supply current
   * - Normal
     - 1
     - 0
     - amplifier; the detector is off and both taps are open
     - 12.73 mA at tt, 7.96 to 18.7 mA over the operating conditions, without mismatch
   * - Test
     - 1
     - 1
     - amplifier and detector, tap a or b by tm_sel
     - about 0.3 mA more, for the detector (0.28 to 0.32 mA alone)
   * - Power-down
     - 0
     - x
     - nothing; every block draws only leakage, and the trim register keeps its code
     - 0.17 uA at tt 1 ms after en falls (at most 0.84 uA), 0.005 uA settled

The supply currents come from the CI run at commit e4f8317: the op bench for normal operation,
the detector bench alone for what test mode adds, and the power_down bench. The range in
normal operation and the DC level of rf_out in the pin table are the op bench's over every
crossing of the operating conditions, and both are highest at ff, 1.98 V, 85 C with low
resistors and capacitors, outside the five sign-off corners (document Crossings). With
mismatch, which the op bench runs at ss_cold only, rf_out sits as low as 0.32 V.

In power-down lna_ctrl drives pd high and pd_n low. The isolator then opens its filter
resistor at vdd and pulls the native's gate to vss, so vdd_lna falls and the native carries
only leakage. The bias block pulls its PMOS mirror gate to vdd and its NMOS gate and start-up
node to vss, and turns its start-up pull-up off. No mirror output then carries current, so the
core, the buffer's sink and the detector are off as well.

When en falls, vdd_lna collapses within a microsecond, but the native's leakage then charges
its 20 pF back towards the settled level over tens of milliseconds, so the supply current
falls slowly. One millisecond after en falls it is 0.17 uA at tt and at most 0.84 uA (ss_hot),
and settled it is 0.005 uA at tt and at most 0.40 uA (ss_hot). At ss the kit's model of one
device in the decode, the hold buffer's pfet_01v8_hvt of W 0.42 um and L 0.5 um, reads about
0.4 uA of off current at 85 C in a DC run of that device alone (2 pA at ff), which sets the
settled figure there.

When en rises, the start-up restarts the reference within about 0.1 us (a hand run of the
bias block's bench at ff_hot), and vdd_lna follows the isolator's gate as it recharges through 110 kohm into 11 pF,
with a time constant of about 1.9 us at ss_hot (document Hand check). In the same CI run the
gain 10 us after en rises is within 0.03 dB of its settled value at every corner (-0.03 dB at
ss_hot), so a radio that needs the gain within 0.5 dB can start receiving 10 us after it
raises en. The trim code need not be written again after a power-down, only after vdd itself
has been off.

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

Every figure in this table comes from the sign-off run that CI made at commit e4f8317
(``signoff run signoff/wilmatch_lna.toml``, five corners), at the reset code 3 of the trim.
Every block is drawn and simulated extracted (Magic, capacitance only): the core, the
isolator and the buffer with their fingers joined, the bias and the detector finger by
finger, and the decode and trim register as the routed netlist of kit cells, each extracted
from the kit's own layout. The last column says what was simulated: the whole circuit (the
amplifier with its decode and register), the detector alone with sources at its taps that
stand in for rf_in and rf_out (the detector bench), or the model less the whole circuit in
the same run. With every block extracted, signoff no longer marks the rows as met on the
schematic. Its spec check passes 52 of 53 items and leaves one open, the detector's rise at
tap a. The rows are judged with en high; the power-down rows take en low and back.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Min (corner)
     - Typ (tt)
     - Max (corner)
     - Simulated
   * - Gain, lowest from 0.8 to 2.5 GHz
     - at least 10 dB
     - 13.04 dB (ff_hot)
     - 15.42 dB
     - 16.08 dB (ss_cold)
     - whole circuit
   * - S11, highest from 0.8 to 2.5 GHz
     - at most -8 dB
     - -17.39 dB (tt)
     - -17.39 dB
     - -12.18 dB (ss_hot)
     - whole circuit
   * - Noise figure at 2.4 GHz
     - at most 4.5 dB
     - 2.25 dB (ff_cold)
     - 3.12 dB
     - 4.08 dB (ss_hot)
     - whole circuit
   * - Supply rejection, 10 to 100 MHz
     - at least 20 dB
     - 25.16 dB (ff_hot)
     - 27.74 dB
     - 28.82 dB (ff_cold)
     - whole circuit
   * - Input P1dB at 2.4 GHz
     - at least -20 dBm
     - 
     - -15.36 dBm
     - 
     - whole circuit, tt only
   * - Power at 1.8 V, 27 C
     - at most 30 mW
     - 
     - 22.92 mW
     - 
     - whole circuit, tt only
   * - Supply current
     - 
     - 7.96 mA (ss_cold)
     - 12.73 mA
     - 15.92 mA (ff_cold)
     - whole circuit
   * - Gain at 2.4 GHz in a transient, -30 dBm tone
     - at least 10 dB
     - 13.07 dB (ff_hot)
     - 15.42 dB
     - 16.04 dB (ss_cold)
     - whole circuit
   * - Gain at 2.4 GHz after a supply ramp of 10 us or 1 ms
     - at least 10 dB
     - 13.06 dB (ff_hot)
     - 15.41 dB
     - 16.03 dB (ss_cold)
     - whole circuit
   * - Phase margin of the feedback loop
     - at least 45 deg
     - 114.4 deg (ff_cold)
     - 136.5 deg
     - 
     - whole circuit
   * - DC level of rf_out
     - 
     - 0.358 V (ss_cold)
     - 0.466 V
     - 0.546 V (ff_hot)
     - whole circuit
   * - Test-mode gain error, ten mismatch samples a corner
     - within 1.5 dB
     - -0.12 dB (ss_cold)
     - +0.05 to +0.23 dB
     - +0.29 dB (ff_cold)
     - whole circuit
   * - Detector rise at tap a for a 15 mV tone
     - plan: at least 5 mV, not met
     - 0.74 mV (ff_hot)
     - 1.11 mV
     - 1.42 mV (ss_cold)
     - detector alone
   * - Detector law error at tap b, 15 to 130 mV
     - at most 0.5 dB
     - 
     - 0.08 dB
     - 0.21 dB (ss_hot)
     - detector alone
   * - Detector supply current when off
     - 
     - 
     - 0.0001 uA
     - 0.0009 uA (ff_hot)
     - detector alone
   * - Model gain at 2.4 GHz less the transistors'
     - within 0.5 dB
     - +0.24 dB (ss_cold)
     - +0.27 dB
     - +0.34 dB (ff_hot)
     - model less whole circuit
   * - Supply current 1 ms after en falls
     - at most 10 uA; 1 uA at tt
     - 0.02 uA (ff_cold)
     - 0.17 uA
     - 0.84 uA (ss_hot)
     - whole circuit
   * - Supply current with en low, settled
     - 
     - 0.003 uA (ff_cold)
     - 0.005 uA
     - 0.40 uA (ss_hot)
     - whole circuit
   * - Gain 10 us after en rises, less the settled gain
     - within 0.5 dB
     - -0.03 dB (ss_hot)
     - -0.005 dB
     - +0.00 dB (ff_hot)
     - whole circuit

The decode and trim register in the same run: their Icarus bench found 0 failures in 676
checks and 0 unknown outputs after reset, with en in every state of the test mode and the
register, and the stock OpenROAD flow routed them with 0 violations, a worst setup slack of
3.91 ns and a worst hold slack of 0.15 ns over the slow and fast corners, with clk at 50 MHz
and a 5% derate.

Two figures fall short of a goal. The noise figure misses its stretch goal of 3.5 dB at
ss_hot (4.08 dB) and ff_hot (3.89 dB), while it meets the specification's limit everywhere.
A stretch row is printed and gates nothing. The detector's rise at tap a for a 15 mV tone
stays under the plan's 5 mV floor at every corner. Three recorded attempts and an analysis
show this floor out of reach while the detector's offset node must stay in its follower's
range, and the test-mode error row it serves is met with 1.21 dB of margin. RL was halved in
this run to keep that node in range over mismatch (design failure note 'Detector offset at
the floor of its range'), which halved the rise. signoff prints it
as unmet, and it stands in ``signoff/pending``.


Curves
------

These curves come from the model (``make sweeps`` at commit 6a9d0f2, every corner, at the
reset code). In the CI run at commit e4f8317 the model agrees with the transistors within
0.34 dB on the gain at 2.4 GHz at every corner. The shaded band is 0.8 to 2.5 GHz, and the
dashed line is the specification's limit.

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
the model reads the gain 0.24 to 0.34 dB higher than the transistors (model bench in the CI
run at commit e4f8317), and that its S11 at ss_hot above is 1.2 dB higher than the sp
bench's -12.18 dB in that run. ``make sweeps`` also writes a Touchstone file a corner into
``build/sweeps``, with S11 in 50 ohm and S21 as the gain into the 300 fF mixer input.

Layout
------

All five blocks are drawn (Magic, one Tcl script a block), clean in DRC and LVS in their own
configurations of the CI run at commit e4f8317, and simulated extracted in every row above.
The pictures come from ``make pictures``.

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
   * - lna_buffer
     - .. image:: layout_lna_buffer.png
   * - lna_detector
     - .. image:: layout_lna_detector.png

Gain trim
---------

The trim sets the feedback resistor R_F from the tester's reading. R_F is a 520 ohm base in
parallel with four legs inside lna_core. Leg k is 2^k units of 16.8 kohm in parallel, in
series with a low-V_T switch of 2^k unit switches that closes while bit k of the code is
low, so the code adds conductance in equal steps as it falls. A higher code gives a higher
R_F, which raises both the core's closed-loop gain and the share of V(rf_in) that reaches the
gate, so the tester's ratio rises with the code by about 0.12 dB a code at tt. R_F carries
no DC, so the trim moves no operating point.

The register resets to code 3 (0011), which gives 384 ohm at tt, the R_F of the design before
the trim, so a part that is never trimmed behaves as that design did and every row above,
judged at the reset code, keeps its margin. The range is mostly upward (three codes down and
twelve up), because the fast, hot corner with low resistors reads about 2 dB under the slow
corners and must come up, while the slow corners come down by a few tenths. The code is
volatile: the register powers up unknown, rst_n loads the reset code, and the system must
write the code that the tester stored after every power-up and every reset.

R_F at each code (trim_dac bench in the CI run at commit e4f8317, the core extracted; at 2.4
GHz, R_F is the series element of the bank's pi equivalent):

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
0.40 LSB over the five corners at 1 MHz, 0.34 to 0.44 LSB at 2.4 GHz, and 0.39 to 0.42 LSB
over ten mismatch samples at tt.

The target of the trim is the tester's own figure, the ratio \|V(rf_out)/V(rf_in)\| at 2.4
GHz, at 14.26 dB, midway between the highest ratio at code 0 (ss_cold, 14.507 dB) and the
lowest at code 15 (ff_hot, 14.007 dB). Those two figures come from the trim_ends bench at the
five corners with every block extracted (``signoff sim`` at commit b1ac1ea, the run named
beside the trim's constants in ``measure/trim.py``), because CI runs trim_ends only at the
corners of its rows. The trim bench of the CI run at commit e4f8317 reads the same two
ratios, 14.51 and 14.01 dB, at the codes it keeps there. The search is the production test's
(document Production test) and reads the detector alone. It subtracts a mean reading error
of +0.066 dB from each reading and takes its first step from the model's 0.124 dB a code at
tt, both from runs with every block extracted. In the trim bench its readings at a written
code simulate the decode with its flip-flops as tie cells holding that code, as the readings
at the reset code do, and the clocked write through the register is simulated for the code
it keeps. It lands as below (trim bench in the CI run at commit e4f8317), with the
specification's gain at 2.4 GHz beside it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Ratio, reset code
     - Ratio, trimmed
     - Trimmed less 14.26 dB
     - Gain at 2.4 GHz, reset code
     - Gain at 2.4 GHz, trimmed
     - S11, trimmed
     - NF, trimmed
   * - tt
     - 2
     - 14.34 dB
     - 14.24 dB
     - -0.02 dB
     - 15.44 dB
     - 15.35 dB
     - -17.2 dB
     - 3.15 dB
   * - ss_hot
     - 0
     - 14.44 dB
     - 14.22 dB
     - -0.04 dB
     - 15.67 dB
     - 15.53 dB
     - -12.4 dB
     - 4.18 dB
   * - ss_cold
     - 0
     - 14.72 dB
     - 14.51 dB
     - +0.25 dB
     - 16.10 dB
     - 15.97 dB
     - -13.0 dB
     - 2.74 dB
   * - ff_cold
     - 6
     - 13.86 dB
     - 14.26 dB
     - -0.00 dB
     - 14.62 dB
     - 14.95 dB
     - -14.9 dB
     - 2.17 dB
   * - ff_hot
     - 15
     - 12.56 dB
     - 14.01 dB
     - -0.25 dB
     - 13.09 dB
     - 14.19 dB
     - -13.2 dB
     - 3.45 dB

Over the five corners the trim narrows the tester's ratio from 12.56 to 14.72 dB (2.16 dB)
to 14.01 to 14.51 dB (0.50 dB), and the specification's gain at 2.4 GHz from 13.09 to
16.10 dB (3.02 dB) to 14.19 to 15.97 dB (1.78 dB). The gain keeps more of its spread than
the ratio, because the input network's transfer, which the tester cannot see, differs over
the corners. ss_hot, ss_cold and ff_hot use the ends of the range.

With mismatch, ten samples at ff_cold keep codes 4 to 7 and land between -0.25 and +0.11 dB
of the target, and ten samples at ss_cold keep code 0 or 1 and land between +0.14 and +0.30
dB. Both rows are met. The ff_cold part at -0.25 dB (code 4) is the one whose detector offset
sits lowest in its range, with a test-mode error of +0.29 dB. The ss_cold parts end near
+0.2 dB because most of them trim to code 0, the end of the bank's range there.

At the ends of the range the match and the loop hold at their worst corners (trim_ends
bench): S11 -12.4 dB at code 0 and -9.9 dB at code 15 (ss_hot), and a phase margin of 103
deg at code 0 (ff_cold) and 122 deg at code 15 (ss_hot). The noise figure is highest at
code 0, 4.18 dB at ss_hot, and falls as R_F rises.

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
   * - en
     - does not reach the register, so the code survives a power-down and a write with en
       low still lands; the flow times en like tm_en
   * - Write
     - trim_d is loaded on a rising edge of clk while trim_we is high
   * - rst_n low
     - code 3 at once, without a clock; trim_we is ignored
   * - rst_n rising
     - released by a two-flop synchronizer on the second rising edge of clk; the third rising
       edge is the first that can write
   * - Timing (OpenROAD flow, slow and fast, 5% derate)
     - setup slack 3.91 ns, hold slack 0.15 ns

Every figure in this section comes from the same CI run at commit e4f8317, except where it
names another run.

Test mode
---------

With tm_en high the detector is on and tm_sel picks its tap. The tester applies a -25 dBm
tone at 2.4 GHz, reads det_out with the tone on and off at tap a (rf_in) and at tap b
(rf_out), and takes the test-mode gain as 10 log10 of the rise at tap b over the rise at tap a.
The rise is 1.05 to 2.86 mV at tap a and 19.7 to 82.3 mV at tap b over the fifty runs of
the testmode bench in the CI run at commit e4f8317, and the test-mode error spans from
-0.12 to +0.29 dB. With every block extracted, the path from each tap to the squarer's gate
loses 6.45 to 7.61 dB at 2.4 GHz at tap a and 6.19 to 7.45 dB at tap b in those runs, the
least at ss_cold and the most at ff_hot. The document Production test gives the procedure, the
readings of a healthy part, the pass limits (9.9 to 15.6 dB) and the trim step.

The decode is combinational, from the standard cells (``rtl/lna_ctrl.sv`` through the stock
OpenROAD flow, with the trim register). With tm_en low or en low, both taps are open and the
detector draws no current, whatever tm_sel is, also when tm_sel floats at power-up.
