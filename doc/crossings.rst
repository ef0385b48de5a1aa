Crossings of the ranges
=======================

The five locked corners are the ones that CI runs. Before the corners were closed we also ran
the other crossings that the specification's ranges allow, once, outside CI: slow and cold
and slow and hot against low resistors and capacitors, slow and cold at the high supply,
fast and hot at both supplies against high passives and at the high supply against low ones,
fast and cold against high passives, and typical at the low supply and 85 C. They are the
extra corners of ``signoff/crossings/crossings.toml``, which includes the main configuration.

The run is ``make crossings``, which runs the shortest bench of each block at all thirteen
corners (op, sp, ac, noise, psrr, and the bias, buffer and detector benches on their own).
The core, isolator and bias were extracted (the core and isolator with their fingers
joined), and the buffer and detector were schematics with their estimated wire loads. The
isolator's and the core's own benches (``signoff/lna_isolator.toml``, ``signoff/lna_core.toml``)
were not run at the crossings; the whole circuit's psrr, op and ac benches cover them there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - S11 (dB)
     - NF (dB)
     - Rejection (dB)
     - Buffer gain
     - Supply (mA)
     - M1 V_DS (mV)
     - PMOS V_SD (mV)
     - Native drop (mV)
     - Square law (dB)
   * - ss, 1.62 V, -40 C, low R and C
     - 14.09
     - -16.49
     - 2.76
     - 27.9
     - 0.845
     - 10.5
     - 269
     - **456**
     - 387
     - 0.15
   * - ss, 1.62 V, 85 C, low R and C
     - 13.86
     - -17.31
     - 4.08
     - 26.1
     - 0.850
     - 13.5
     - 371
     - 524
     - 359
     - 0.16
   * - ss, 1.98 V, -40 C, high R and C
     - 17.15
     - -13.86
     - 2.25
     - 28.5
     - 0.849
     - 10.8
     - 243
     - 769
     - 423
     - 0.08
   * - ff, 1.98 V, 85 C, high R and C
     - 16.00
     - -18.53
     - 3.28
     - 25.7
     - 0.834
     - 14.2
     - 299
     - 960
     - 348
     - 0.16
   * - ff, 1.62 V, 85 C, high R and C
     - 15.03
     - -15.90
     - 3.66
     - 24.7
     - 0.810
     - 11.5
     - 304
     - 681
     - 292
     - 0.18
   * - ff, 1.98 V, -40 C, high R and C
     - 16.81
     - -17.30
     - 2.03
     - 27.9
     - 0.865
     - 12.1
     - 237
     - 890
     - 379
     - 0.25
   * - ff, 1.98 V, 85 C, low R and C
     - 14.10
     - -16.97
     - 3.44
     - 25.7
     - 0.832
     - 18.7
     - 318
     - 910
     - 378
     - 0.12
   * - tt, 1.62 V, 85 C
     - 14.93
     - -16.24
     - 3.81
     - 25.5
     - 0.834
     - 12.3
     - 337
     - 604
     - 324
     - 0.17

Every binding row of the specification holds at every crossing, with the least margins at
slow and hot against low passives (NF 4.08 dB) and at fast and hot against high passives
(rejection 24.7 dB). The start-up rows of the bias block, the buffer gain, the detector's
square law, settling and off current hold too.

Two of the project's own rows miss:

- ``op_pmos`` reads 456 mV at ss, 1.62 V, -40 C with low resistors and capacitors, against
  its bound of 480 mV. The bound is the PMOS source's largest V_DSsat over the five locked
  corners (429 mV at ff_hot) plus 50 mV, held as one figure at every corner because the
  extracted netlist has no device parameters. At this crossing the low resistors raise the
  constant-gm current, so the PMOS source carries more current while vdd_lna is at its
  lowest. A ``.op`` of the schematic there reads V_DSsat 225 mV for this device, so it keeps
  224 mV of margin and stays saturated. The case is listed in ``signoff/pending``
  (``crossing_op_pmos``) rather than mended, because the device works there.
- ``detector_tap_a`` reads 1.1 to 4.8 mV against 5 mV, as it does at the locked corners; it
  is pending with its three attempts (design failure note on the detector reading).

The NF stretch row (3.5 dB) is missed at five of the thirteen corners, worst 4.08 dB.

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

Trim DAC at the crossings
-------------------------

This section is the history of the bias trim's current DAC, lna_trim, which the trim of R_F
has since replaced. The bench ``trim_dac`` now steps the R_F bank in lna_core, and it has
not been run at the crossings.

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

The op bench now reads its headroom rows at both end codes too, but ``make crossings`` was not
run again with it, so the PMOS source's figure above is still the reset code's.
