Detector reading of rf_in too small
===================================

With the load resistor RL at 63 um (about 60 kohm) the rf_in reading at a 15 mV tone was only 3.5 mV at tt, short of the 5 mV floor.

Cause
-----

The first estimate of the divider from the tap into the squarer gate left out the trace on node g and the off switches. Only 0.39 of the tap swing reaches g (5.9 mV on g for 15 mV at rf_in), not the 0.48 seen on a netlist without the wire loads.

Fix
---

RL was lengthened to 100 um (about 95 kohm). This raises the whole detector gain by 1.6, so the rf_b readings grow by the same factor and use up more of the output range (see the corner table in the detector report).
