Detector settling slow at ss_cold once drawn
============================================

The detector_settle row of ``wilmatch_lna.toml`` allows 0.1 dB between the tap-a reading 50 ns
after the tone starts and the settled reading. The schematic reads 0.056 dB at ss_cold
(``signoff sim signoff/lna_detector.toml detector --corner ss_cold --schematic``), the worst
corner. Drawn, the detector printed these figures at ss_cold in the same bench, extracted:

========  ==================================================  ===================
commit    layout                                              settle_50ns_db
========  ==================================================  ===================
08c0659   tap cells, one row between two channels             0.105
a1975e5   x on the first track, spare track beside it         0.087
38e7d86   metal1 on 40 % of each stripe                       0.101
========  ==================================================  ===================

The other four corners stay under 0.06 dB.

Cause
-----

The reading settles through the mirror nodes (d1, d2, d3), whose PMOS and NMOS gates are
large, and through the filter node x. At 08c0659 extraction put 50 fF of wiring on x against
the 5 fF wire load of the schematic, and 34, 24 and 23 fF on d1, d2 and d3. Two hand runs of
the extracted ss_cold deck, each with one of those groups of capacitors removed, read
0.069 dB without the x wiring and 0.068 dB without the mirror-node wiring, so both count.
Most of what is left after the two fixes below is the side-wall capacitance between each
gate and its own source and drain stripes inside the mirror and follower cells (d1 to vdd
14.6 fF, x to d1 6.8 fF, x to d3 3.8 fF), which is the same for any folding of those devices.

The last step in the table looks like a regression but is not. The bench passes each reading
through a string of six significant digits (``set a_on = "$&reading"``), so on the 2.6 mV
step at ss_cold every reading is rounded to 10 uV and the figure moves by up to about
0.03 dB. From the seven-digit ``meas`` values in the run logs, the settling error is 0.096 dB
at a1975e5 and 0.087 dB at 38e7d86.

Fix
---

x takes the track nearest the row with a spare track beside it, the top channel sits 1 um
above the row, and MPM2 is placed before MPM1 so the x bus starts at MPM1 (a1975e5). The
generators put metal1 over only the 40 % of each stripe that meets its via, as the core
does (38e7d86). x now carries 30.6 fF of wiring and d1, d2 and d3 carry 31.6, 18.7 and
22.8 fF.

The row is still missed at ss_cold as printed (0.101 dB). The layout has no further lever of
this size, so the remaining margin has to come from the circuit (the mirror nodes' time
constant, or RL with CX) or from a finer reading in the bench, and neither is part of the
layout.

Resized detector
----------------

The detector resized for the test-mode spread (commit 3379ebb: squarer and MNG at L 0.25 um,
tap switches at 3 um, RL at 41 kohm, MPO at 4.4 um) doubles RL, and with it the filter's time
constant. Drawn at those sizes (commit d12985f), ``signoff run signoff/lna_detector.toml``
printed these settling errors, against ``signoff sim`` of the schematic at the two slow
corners:

=========  =========  =========
corner     schematic  extracted
=========  =========  =========
tt         not run    0.090
ff_cold    not run    0.028
ff_hot     not run    0.082
ss_cold    0.083      0.152
ss_hot     0.124      0.204
=========  =========  =========

The schematic already misses the row at ss_hot, so the row now needs a circuit change before
the layout can meet it, such as taking back RL's increase or making CX smaller in
proportion. The layout keeps the x and mirror-node wiring as above.

The third sizing (commit 5d9e488: PMOS mirrors at W 20, L 0.5 um, CX at 16 fF, MPO at
3.6 um) gives the mirror nodes a quarter of their gate and halves CX. Drawn at those sizes
(commit 28232e3), with the mirrors in two fingers of 10 um each, d1 carries 14.8 fF of
wiring and x 23.0 fF, and ``signoff sim signoff/wilmatch_lna.toml detector --corner
ss_cold,ss_hot --samples 0`` meets the settling row: 0.012 dB at ss_cold and 0 at ss_hot.
``signoff run signoff/lna_detector.toml`` prints at most 0.012 dB over the five corners.
