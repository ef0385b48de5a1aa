R_F bank steps not binary at 2.4 GHz after the parallel redraw
==============================================================

The first layout of the parallel bank (fifteen 0.35 um units, L 15.9 um) put the units in a
fully interleaved common-centroid order (3 2 3 1 3 2 3 0 3 2 3 1 3 2 3) with the fb bar on the
top heads and the four leg bars stacked on metal2 over the bottom heads, 0.23 um apart. It
matched, but ``signoff sim signoff/wilmatch_lna.toml trim_dac --corner ss_cold`` read
trim_step_error_rf_lsb 0.89 against 0.5 (0.34 on the schematic). Moving the leg buses to
metal3 below the row, 1 um apart, only brought it to 0.85.

Cause
-----

The extracted netlist had 5.6 fF between leg2 and leg3, 2.7 fF between leg1 and leg2 and
2.9 fF from leg0 to the other legs. When a leg is open, its node still reaches the gate
through the coupling into any closed leg, in series with the open leg's own resistance, so
an open leg leaks a code-dependent conductance at 2.4 GHz. With 16.8 kohm units, a few fF
is a large part of an LSB. Copies of the ss_cold deck run by hand with the leg-to-leg
capacitors deleted read 0.47, and 0.39 with every capacitor on the legs deleted.

Two things made the coupling. In Magic's extraction two neighbouring unit heads couple by
0.30 fF (0.18 fF with a grounded metal1 strip between them), and the interleaved order puts
leg3 beside every other unit, so leg2 and leg3 met at eight places in the row. The stacked
bars, and later the stubs and buses, added as much again. A second, smaller effect is that
each leg's own wiring to vss was far from proportional to its number of units (leg0 about
2.5 fF against leg3's 5 fF), which also moves the 2.4 GHz steps.

Fix
---

The unit row now has the legs on the top heads, level with the switches' drains, and fb on
the bottom heads. leg0's unit sits at the east end of the row and runs straight into its
drain segment. Legs 1 to 3 go in small groups about the centre of units 1 to 14
(3 3 1 2 2 3 3 3 3 2 2 1 3 3), so any two legs meet at most twice. Each unit has one metal2
stub up to its leg's bus on metal3 above the row, leg3's bus lowest, and the legs drop into
their drain segments on metal4. Grounded strips sit between the top heads (metal1), between
the stubs (metal2), between the buses (metal3) and between the drops of leg1 and leg2
(metal4). The leg-to-leg capacitance is now at most 0.84 fF (leg2 to leg3), and trim_dac
reads trim_step_error_rf_lsb 0.34 at ss_cold and 0.43 at tt, and 0.44, 0.42 and 0.40 at
ss_hot, ff_cold and ff_hot.

Still open: with mismatch at ss_cold the same figure spreads from 0.36 to 1.10 over the ten
samples (0.32 to 0.44 on the schematic). The hand-run copies of the worst sample read 0.60
with no capacitance on the legs and 0.80 with 1.5 fF a unit to vss on every leg, so most of
it comes with any realistic leg capacitance at ss_cold, where the switches are barely on.
No row judges it today.
