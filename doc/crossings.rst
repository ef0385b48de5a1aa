Crossings of the ranges
=======================

The five locked corners are the ones that CI runs. The other crossings that the
specification's ranges allow are run once, outside CI: slow and cold and slow and hot
against low resistors and capacitors, slow and cold at the high supply, fast and hot at both
supplies against high passives and at the high supply against low ones, fast and cold
against high passives, typical at the low supply and 85 C, and the four mixed corners (slow
NMOS with fast PMOS and the reverse, at 1.62 V, -40 C and 85 C, nominal passives). They are
the extra corners of ``signoff/crossings/crossings.toml``, which includes the main
configuration.

The run is ``make crossings``, which runs the shortest bench of each block at all seventeen
corners (op, sp, ac, noise, psrr, the bias, buffer and detector benches, and trim_dac), with
the mismatch samples of the rows that have them. The table below is that run at commit
7f6a2ed, after power-down (the isolator's R1 and the detector's RL halved, the power-down
switches added), with every block drawn and extracted: the core, isolator and buffer with their
fingers joined, the bias and detector finger by finger, and the decode's kit cells from the
kit's layouts. The block configurations' own benches (``signoff/lna_core.toml`` and the
others) were not run at the crossings; the whole circuit's benches cover them there. The
amplifier's columns read as in the run at commit 248a060 before power-down, to the printed
digits, except the noise figure at tt, 1.62 V, 85 C (3.91 against 3.98 dB) and S11 at sf,
-40 C. The detector's columns moved with RL: tap a about halves, and the law and the
settling come out slightly better. The rf_out column, the DC level at the mixer input, comes
from the op bench alone run again at commit db9666e (``signoff sim
signoff/crossings/crossings.toml op``), whose circuit is the one at 7f6a2ed. That run reads
the supply, M1 and PMOS columns to the printed digits.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - S11 (dB)
     - NF (dB)
     - Rejection (dB)
     - Buffer gain
     - Supply (mA)
     - rf_out DC (V)
     - M1 V_DS (mV)
     - PMOS V_SD (mV)
     - Native drop (mV)
     - Square law (dB)
     - Settling (dB)
     - Tap a (mV)
   * - ss, 1.62 V, -40 C, low R and C
     - 14.40
     - -17.19
     - 2.73
     - 28.2
     - 0.831
     - 10.5
     - 0.376
     - 269
     - 456
     - 387
     - 0.09
     - 0.000
     - 0.79
   * - ss, 1.62 V, 85 C, low R and C
     - 13.84
     - -17.44
     - 4.14
     - 26.6
     - 0.836
     - 13.6
     - 0.515
     - 371
     - 524
     - 359
     - 0.11
     - 0.000
     - 0.58
   * - ss, 1.98 V, -40 C, high R and C
     - 16.91
     - -14.62
     - 2.35
     - 29.9
     - 0.838
     - 10.8
     - 0.392
     - 243
     - 769
     - 423
     - 0.22
     - 0.000
     - 1.69
   * - ff, 1.98 V, 85 C, high R and C
     - 15.76
     - -18.87
     - 3.39
     - 26.4
     - 0.821
     - 14.3
     - 0.574
     - 299
     - 960
     - 348
     - 0.13
     - 0.002
     - 1.48
   * - ff, 1.62 V, 85 C, high R and C
     - 14.78
     - -15.40
     - 3.78
     - 25.3
     - 0.797
     - 11.5
     - 0.527
     - 304
     - 680
     - 292
     - 0.17
     - 0.002
     - 1.35
   * - ff, 1.98 V, -40 C, high R and C
     - 16.58
     - -18.82
     - 2.11
     - 29.0
     - 0.851
     - 12.1
     - 0.442
     - 237
     - 890
     - 379
     - 0.27
     - 0.000
     - 2.14
   * - ff, 1.98 V, 85 C, low R and C
     - 13.89
     - -16.91
     - 3.54
     - 26.2
     - 0.817
     - 18.7
     - 0.598
     - 318
     - 910
     - 378
     - 0.07
     - 0.000
     - 0.81
   * - tt, 1.62 V, 85 C
     - 14.77
     - -16.28
     - 3.91
     - 26.1
     - 0.821
     - 12.3
     - 0.511
     - 337
     - 604
     - 324
     - 0.17
     - 0.003
     - 0.92
   * - sf, 1.62 V, -40 C
     - 15.20
     - -18.24
     - 2.54
     - 28.1
     - 0.829
     - 10.4
     - 0.371
     - 221
     - 623
     - 311
     - 0.19
     - 0.000
     - 1.36
   * - sf, 1.62 V, 85 C
     - 14.94
     - -17.93
     - 3.85
     - 25.6
     - 0.827
     - 12.9
     - 0.507
     - 312
     - 694
     - 280
     - 0.15
     - 0.000
     - 0.97
   * - fs, 1.62 V, -40 C
     - 15.18
     - -15.00
     - 2.58
     - 27.8
     - 0.819
     - 9.0
     - 0.382
     - 273
     - 438
     - 400
     - 0.12
     - 0.000
     - 1.10
   * - fs, 1.62 V, 85 C
     - 14.41
     - -14.58
     - 4.01
     - 26.2
     - 0.816
     - 11.6
     - 0.514
     - 362
     - 514
     - 367
     - 0.14
     - 0.004
     - 0.84

Over all seventeen corners without mismatch, rf_out sits from 0.358 V (ss_cold) to 0.598 V
and the supply draws 7.96 mA (ss_cold) to 18.7 mA, both highest at ff, 1.98 V, 85 C with low
resistors and capacitors. The five locked corners alone end at 0.546 V and 15.92 mA.
The op bench runs mismatch at ss_cold only, where the ten samples of the same run read
rf_out from 0.324 to 0.392 V and the supply from 7.64 to 8.13 mA.

Every binding row of the specification holds at every crossing, with the least margins at
slow and hot against low passives (NF 4.14 dB, gain 13.84 dB) and, at the locked corners, at
ff_hot (gain 13.04 dB, rejection 25.2 dB). The buffer's gain is least at ff_hot (0.792) and
the detector's square law holds within 0.27 dB everywhere. With mismatch, the detector's law
reads at most 0.24 dB at tt and ss_hot and 0.27 dB at fs, -40 C, the row kept for that corner
(0.81 dB before the detector was resized; section Mixed corners below).

Three of the project's own rows miss, as they did before power-down:

- ``op_pmos`` reads 438 mV at fs, 1.62 V, -40 C and 456 mV at ss, 1.62 V, -40 C with low
  resistors and capacitors, against its bound of 480 mV. The bound is the PMOS source's
  largest V_DSsat over the five locked corners (429 mV at ff_hot) plus 50 mV, held as one
  figure at every corner because the extracted netlist has no device parameters. At both
  crossings vdd_lna is at its lowest while the PMOS carries its share of the core current. A
  ``.op`` of the schematic at the second one read V_DSsat 225 mV for this device, so it keeps
  224 mV of margin there; the device's V_DSsat at fs, -40 C was not read. The case stays in
  ``signoff/pending`` (``crossing_op_pmos``).
- ``trim_step_error_rf`` reads 0.70 LSB at fs, 1.62 V, -40 C against 0.5 LSB: one step of R_F
  at 2.4 GHz departs from the mean step by 0.70 of it, where the same step at 1 MHz departs by
  0.27. The bank stays monotonic there. The cause has not been run down; it is listed in
  ``signoff/pending`` (``crossing_trim_step_rf_fs_cold``). After power-down it also reads
  0.505 LSB at ff, 1.62 V, 85 C with high resistors and capacitors, where it met 0.5 LSB
  before (``crossing_trim_step_rf_ff_hot_highrc``).
- ``detector_tap_a`` reads 0.58 to 2.14 mV against 5 mV, as it does at the locked corners; it
  is pending with its three attempts (design failure note on the detector reading).

The NF stretch row (3.5 dB) is missed at eight of the seventeen corners, worst 4.14 dB.

Mixed corners
-------------

The process crossings sf (slow NMOS, fast PMOS) and fs (fast NMOS, slow PMOS) matter most to
the detector, whose squarer is an NMOS and whose mirrors and readout are PMOS. They are the
four corners ``sf_cold``, ``sf_hot``, ``fs_cold`` and ``fs_hot`` of
``signoff/crossings/crossings.toml``: 1.62 V, -40 C or 85 C, nominal resistors and
capacitors. Before the buffer and detector were drawn we ran their own benches, testmode and
the trim there, each with its ten mismatch samples (``signoff sim
signoff/crossings/crossings.toml buffer detector testmode trim --corner
sf_cold,sf_hot,fs_cold,fs_hot --samples 10`` at commit e165e47 with the four corners added,
the buffer and detector as schematics with their wire loads).

.. list-table::
   :header-rows: 1

   * - Corner
     - Buffer gain, nominal (least of 10)
     - Square law (dB), nominal (worst of 10)
     - Settling at 50 ns (dB), nominal (worst of 10)
     - Test-mode error (dB), 10 samples
     - Trim error (dB), nominal and 10 samples
   * - sf, -40 C
     - 0.843 (0.839)
     - 0.07 (0.32)
     - 0.012 (0.047)
     - -0.21 to +0.13
     - -0.04, -0.29 to +0.06
   * - sf, 85 C
     - 0.841 (0.838)
     - 0.15 (0.17)
     - 0.006 (0.017)
     - -0.22 to -0.10
     - -0.05, -0.14 to +0.04
   * - fs, -40 C
     - 0.831 (0.827)
     - 0.44 (**0.81**)
     - 0.046 (**0.171**)
     - **-0.92** to +0.00
     - -0.08, -0.18 to +0.40
   * - fs, 85 C
     - 0.827 (0.824)
     - 0.20 (0.22)
     - 0.017 (0.039)
     - -0.27 to -0.13
     - +0.03, -0.09 to +0.15

The buffer, the trim and the test-mode row (1.5 dB) hold at all four. The detector does not
at fs, -40 C: its square law departs by up to 0.81 dB in four of ten samples against the 0.5
dB of ``detector_law_mismatch``, one sample settles 0.17 dB short at 50 ns against 0.1 dB,
and the test-mode error spreads over 0.92 dB, the widest of any corner run so far. The trim
still lands within 0.40 dB there, because the search reads the tap-a and tap-b paths at the
same code, but the spread leaves it little room. The corner is kept as the row
``detector_law_mismatch_fs_cold`` of ``signoff/crossings/crossings.toml``, which ``make
crossings`` runs. tap a reads 1.3 to 3.0 mV, as at the locked corners
(``detector_tap_a``, pending).

The detector was then resized for its matching before it was drawn (design failure note
'Test-mode error spread by the detector's mismatch'). Drawn and extracted, it reads the row
at 0.09 to 0.29 dB over the ten samples and settles within 0.02 dB at every crossing (the
table above). Testmode and the trim were not run again at the mixed corners.

Trim DAC at the crossings
-------------------------

This section is the history of the bias trim's current DAC, lna_trim, which the trim of R_F
has since replaced. The bench ``trim_dac`` now steps the R_F bank in lna_core, and the run
at commit 7f6a2ed above includes it: monotonic at all seventeen corners, step error at 1 MHz
0.27 to 0.42 LSB, at 2.4 GHz 0.34 to 0.70 LSB (the misses at fs, -40 C and at ff, 1.62 V,
85 C with high resistors and capacitors).

lna_trim joined later, and its shortest bench, ``trim_dac``, was run once at all thirteen
corners (``signoff sim signoff/crossings/crossings.toml trim_dac`` at commit df030c0, the
trim as a schematic with its estimated wire loads and lna_bias extracted). The DAC is
monotonic everywhere, and the largest departure of one step from the mean step is 0.0024
LSB (ss, 85 C, low resistors), against the row's 0.5 LSB.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ibp at code 0 (uA)
     - at code 8 (uA)
     - at code 15 (uA)
     - Mean step (uA)
   * - ss, 1.62 V, -40 C, low R and C
     - 75.4
     - 100.0
     - 121.5
     - 3.07
   * - ss, 1.62 V, 85 C, low R and C
     - 103.3
     - 135.5
     - 163.7
     - 4.02
   * - ss, 1.98 V, -40 C, high R and C
     - 57.4
     - 76.6
     - 93.4
     - 2.40
   * - ff, 1.98 V, 85 C, high R and C
     - 77.3
     - 102.2
     - 124.1
     - 3.12
   * - ff, 1.62 V, 85 C, high R and C
     - 73.7
     - 97.6
     - 118.5
     - 2.99
   * - ff, 1.98 V, -40 C, high R and C
     - 58.1
     - 77.3
     - 94.1
     - 2.40
   * - ff, 1.98 V, 85 C, low R and C
     - 108.0
     - 141.4
     - 170.5
     - 4.17
   * - tt, 1.62 V, 85 C
     - 85.5
     - 112.8
     - 136.7
     - 3.41
