Power-down current rings in the transient
=========================================

A first look at the supply current after en falls, with a 1 us step limit, gave about 5 uA
that flipped sign from one time point to the next. The DC solve with en low gives 5 nA at tt.

Cause
-----

The trapezoidal rule rings on the stiff nodes of the netlist once the steps are long. The
decode's output drivers, on the rails through sub-millivolt errors, then carried about 1 uA
each, in alternating directions. The vdd current at any one time point was an artefact.

Fix
---

The power_down bench integrates with Gear's method, which does not ring. It then shows the
real trajectory. vdd_lna collapses within a microsecond of en falling, and the supply current
falls over milliseconds as the native's leakage charges vdd_lna back up, from 8 uA at 0.5 us
to 0.17 uA at 1 ms at tt. The row reads the current 1 ms after en falls, and the bench also
prints the settled DC figure.
