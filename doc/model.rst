Model
=====

``model/lna.py`` is the small-signal model of the whole amplifier. It is what makes the long
sweeps, the Touchstone files and the production test limits, and it is held to the
transistors by the ``model`` row: its gain at 2.4 GHz must lie within 0.5 dB of the whole
circuit's at every corner.

Equations
---------

The core is the resistive shunt-shunt feedback amplifier of SiGe BiCMOS RF Front-Ends for
Adaptive Wideband Receivers, Section 2.1, read for a MOS device as in the hand check. Seen
from the gate, with Y_F = 1/R_F + j w C_f and Y_L the conductance and capacitance on out
(the core's own and the buffer's input),

    A_v = v_out / v_gate = -(g_m(w) - Y_F) / (Y_L + Y_F),   g_m(w) = g_m / (1 + j w tau)

    Y_gate = j w C_g + Y_F (1 - A_v)

At low frequency these are Eq. 1 and Eq. 9 and 10 of the reference: R_in = (R_F + R_L) /
(1 + g_m R_L) and A_v = -(g_m R_F - 1) R_L / (R_F + R_L). The delay tau stands for the
cascode node, which puts about 13 ps of lag on the drain current.

The input is the pi network of the pad (350 fF) with the detector's tap, the 3.0 nH series
inductor with a loss resistor fixed at its Q of 10 at 2.4 GHz, and the DC block C_in into the
gate. The buffer is a gain a_b with one pole f_b into the 300 fF mixer input. The gain is
2 v(rf_out) / EMF, as the specification defines it.

Noise is solved on the same four nodes (rf_in, in, gate, out) as nodal equations, one source
at a time: the 50 ohm source at 290 K, the inductor's loss, R_F, the drain noise current on
out and the buffer's output noise. The drain term carries every source that reaches out with
the gate held, the cascode and the bias included.

The detector reads k v^n at each tap. The model's test-mode error is 10 log of the ratio of
the two readings for the -25 dBm tone, less 20 log of the rf_out to rf_in ratio that it
stands for.

Parameters
----------

``model/extract.py`` takes every parameter from block decks in ``benches/model``, which the
command bench ``model`` (``model/bench.py``) runs through signoff's header and netlist at the
corner of the run, so every block is read extracted (the buffer and the detector since they
were drawn; the sweeps below were made before that, with those two as schematics). Each deck biases
its block with the real isolator and bias, and the core and the buffer both draw their
current through the isolator as they do in the amplifier. The core deck drives the R_F bank's
switch gates from its parameter trim_code through 1 kohm, as the register does, and the bench
runs it at the reset code 3 for the parameter set. Every block is linearised at 1 GHz,
so the gain at 2.4 GHz is a prediction.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck and reading
     - tt
   * - g_m, tau
     - core: y21 - y12 at the gate, both ports driven in turn
     - 107.8 mS, 13.3 ps
   * - R_F, C_f
     - core: -y12
     - 383 ohm, 11 fF
   * - g_o, C_o
     - core: y22 + y12 (R_L, the PMOS source and the cascode)
     - 10.1 mS, 432 fF
   * - C_g
     - core: y11 + y12 (with the Miller part of C_GD)
     - 1073 fF
   * - C_in
     - core: current through the DC block over the voltage across it
     - 9.60 pF
   * - S_d
     - core: short-circuit noise at out, less R_F's share
     - 3.12e-21 A²/Hz
   * - a_b, f_b, buffer input
     - buffer: v(rf_out) / v(in) with the 300 fF and the idle detector
     - 0.882, 10.1 GHz, 88 fF
   * - S_b
     - buffer: output noise with its input held
     - 1.12e-18 V²/Hz
   * - k, n at each tap
     - detector: tone-on less tone-off reading at two amplitudes a tap
     - n of 2.00 (a) and 1.99 (b)

The parameter file of each corner is ``parameters.json`` in the bench's run folder, and
``lna.load_parameters`` refuses a missing file, a missing or unknown key, and any value that
is not a finite number.

Agreement with the transistors
------------------------------

``make sweeps`` at commit 6a9d0f2 ran the model bench at every corner (``signoff sim
signoff/wilmatch_lna.toml model``), with the core, its R_F bank, the isolator and the bias
extracted, at the reset code. The transistor figures come from whole-circuit decks in the
same run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 2.4 GHz, model / transistors
     - Error
     - S11 at 2.4 GHz, model / transistors
     - NF at 2.4 GHz, model / transistors
   * - tt
     - 15.86 / 15.57 dB
     - +0.30 dB
     - -17.4 / -17.9 dB
     - 3.13 / 3.12 dB
   * - ss_hot
     - 16.10 / 15.81 dB
     - +0.29 dB
     - -11.0 / -12.8 dB
     - 4.06 / 4.07 dB
   * - ss_cold
     - 16.49 / 16.23 dB
     - +0.26 dB
     - -12.2 / -13.6 dB
     - 2.67 / 2.67 dB
   * - ff_cold
     - 15.03 / 14.76 dB
     - +0.28 dB
     - -16.2 / -15.6 dB
     - 2.28 / 2.25 dB
   * - ff_hot
     - 13.60 / 13.23 dB
     - +0.37 dB
     - -21.6 / -24.9 dB
     - 3.90 / 3.89 dB

The model reads 0.26 to 0.37 dB high everywhere. About half of that is the buffer, whose single
pole fitted at 1 GHz falls more slowly than the follower does by 2.4 GHz. The rest is the
core, whose output conductance rises with frequency as the cascode node loses its impedance,
which a conductance fixed at 1 GHz misses. Over the band the largest error is 0.32 dB
(ff_hot, at 2.5 GHz).

The model's detector error covers the square law of the two taps only, 0.03 dB at tt. The
testmode bench reads -0.14 to -0.23 dB at tt, because it also carries the different losses
of the two tap paths and the load of tap a's switch on rf_in. The production test limits use
the testmode bench's figures with mismatch for that reason.

R_F trim bank
-------------

The gain trim acts on R_F. R1 (520 ohm) sits in parallel with four switched legs, and leg k
is 2^(3-k) units of 2.1 kohm in series with 2^k unit switches, closed while t_n k is high, that
is while bit k of the code is low. Each leg's conductance, switch included, is then 2^k times
leg 0's, so the conductance of R_F is linear in the code and R_F rises with it:

    G(code) = G(15) + (15 - code) g_lsb,   g_lsb = (G(0) - G(15)) / 15,   R_F(code) = 1 / G(code)

The bank also moves capacitance. A closed switch puts its channel on the gate, and an open
leg leaves its switch's drain and its poly on out alone, so from code 0 to code 15 C_g falls
by about 50 fF while C_o rises by about 20 fF and C_f by 3 fF. We take those as linear in the
closed units too:

    C(code) = C(15) + (15 - code) (C(0) - C(15)) / 15,   for C_g, C_o and C_f

The bench runs the core deck at codes 0 and 15 besides the reset code and reads R_F, C_f, C_g
and C_o at each end (``extract.bank``). ``lna.at_code`` puts the bank's values at a code into
the reset code's parameter set (``lna.feedback_resistance`` and ``lna.bank_capacitance``
hold the two formulas), and the tester's ratio |V(rf_out)/V(rf_in)| at 2.4 GHz at every code
comes from the same equations as the gain. The bench prints it as ``model_ratio_code0_db`` to
``model_ratio_code15_db``, with ``model_step_db``, the ratio at code 15 less that at code 0
over 15, which the tester's search takes as its first step. ``model_ratio_db`` is still the
ratio of the reset code's own parameter set, and ``core_rf_reset_ohm`` its R_F.

These come from the same ``make sweeps`` run at commit 6a9d0f2, extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - R_F at codes 0, 3 and 15 (bank)
     - 360.0, 383.1, 515.2 ohm
     - 419.0, 442.4, 569.4 ohm
     - 322.0, 341.9, 454.0 ohm
   * - R_F of the reset code's own run
     - 382.3 ohm
     - 441.3 ohm
     - 341.3 ohm
   * - ratio at codes 0, 3 and 15
     - 14.47, 14.82, 16.36 dB
     - 14.89, 15.17, 16.35 dB
     - 12.74, 13.08, 14.51 dB
   * - mean step a code
     - 0.126 dB
     - 0.097 dB
     - 0.118 dB
   * - gain at 2.4 GHz, model less transistors
     - +0.30 dB
     - +0.26 dB
     - +0.37 dB

The steps are not quite equal in dB. At tt they grow from 0.115 dB (code 0 to 1) to 0.138 dB
(code 14 to 15), because equal steps of conductance are longer steps of resistance as R_F
rises. The model's ratio reads about 0.3 dB over the transistors' at the same code, as its
gain does (tt at the reset code: 14.82 against 14.53 dB in the trim bench of the CI run at
commit 96ac588). The tester's target is therefore taken from the transistors, and the model
gives only the size of the search's first step, where an offset does not matter.

To check the two formulas we ran the same composed core deck by hand at all sixteen codes,
with signoff's own ``.spiceinit`` and header from those runs (the hand runs at codes 0 and 15
read exactly what the bench read), and took a whole parameter set at each code. At tt and
ff_hot the bank's R_F lies within 0.06 ohm of the deck's at every code, C_g and C_o within
2 fF, C_f within 1.1 fF, and the ratio within 0.008 dB of the ratio from the parameter set
taken at that code. That check was run on the first bank, whose legs were units in series
(leg 0 eight units, leg 3 one), at commit 39b2559 on the schematic; the bank now has equal
units in parallel, whose capacitance scales with the code, and the check has not been run
again on it.

A planted fault that moves the model
------------------------------------

The fault ``core_feedback_half`` draws R_F's 520 ohm base at half its length, in the schematic
and the layout alike, which takes R_F at the reset code from 384 to about 246 ohm. On a
patched copy at tt the model bench read a gain of 13.15 dB against the transistors' 12.86 dB
(error +0.29 dB), so the model's gain moved by -2.72 dB and the transistors' by -2.71 dB
(``signoff sim signoff/wilmatch_lna.toml model --corner tt`` on a copy of commit 6a9d0f2 with
the patch applied). The fault is caught by the noise figure row, which reads 4.78 dB at
ss_hot against its limit of 4.5 dB (the faults check of the CI run at commit 96ac588).

Sweeps
------

``make sweeps`` writes ``doc/model_gain.png``, ``doc/model_s11.png`` and ``doc/model_nf.png``
(0.1 to 6 GHz, five corners) and one Touchstone file a corner in ``build/sweeps``. Port 1 is
rf_in in 50 ohm, and S21 is the specification's gain into the 300 fF mixer input, not into
50 ohm. S12 and S22 are not modelled and are written as zero, which the file's header says.
