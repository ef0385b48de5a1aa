Tap paths unequal in the first drawn detector
=============================================

The first layout of lna_detector placed every device in one row between two routing
channels, with the tap capacitors at the west end and their bottom plates reaching the
switches through metal4 drops and metal3 buses in the channel under the row. It passed DRC
and LVS, but ``signoff run signoff/lna_detector.toml`` missed the square-law row at every
corner: 0.64 to 0.75 dB against at most 0.5 dB (0.71 dB at tt, 0.75 dB at ss_hot). The
schematic reads 0.10 dB at tt. That draft was never committed.

The error was almost the same at every tone amplitude (-0.64 to -0.71 dB at tt from 15 to
130 mV), so it was a gain difference between the two tap paths and not a departure from the
square law. The tap-a reading at 18 mV also fell from 4.05 mV on the schematic to 2.16 mV.

Cause
-----

The two bottom-plate nets were wired differently. nb ran a longer bus than na and lay next
to the gd bus, so ``build/extracted/lna_detector.spice`` gave nb 7.3 fF of wiring against
5.8 fF on na, and 0.09 fF from b onto na. Node g went up to the top channel, about 12 um
above the switches, and ran beside the sel_a and sel_b buses. It carried 21.5 fF of wiring
against the 3 fF that the schematic's wire load had estimated. Every femtofarad on na, nb
and g takes signal from the 16 fF divider ahead of the squarer, and the unequal part shows
directly as a ratio error between the two readings.

Fix
---

Each tap is now one cell, repeated: the capacitor with its grounding and select switches
straight above it, and the na or nb bus drawn onto the top edge of its own bottom plate,
because other metal3 must keep 1.34 um from a MIM. The two cells are identical, so na and nb
see the same wiring (3.3 and 3.4 fF). A vss strip on metal4 east of each bottom-plate strip
keeps the neighbouring plate off na and nb. g runs on a local bus just above the switches
to the squarer and RG (5.0 fF). The row then read 0.09 to 0.18 dB over the five corners.
