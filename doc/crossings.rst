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
