Plain ngspice runs disagree with the sign-off runs
==================================================

A deck run by hand with plain ngspice read vdd_lna of 1.535 V and 10.3 mA in M1 at tt. The
same deck run by signoff read 1.439 V and 9.16 mA.

Cause: signoff runs ngspice with the kit's settings, among them ``set ngbehavior=hsa``, and
the kit's models are meant to be read that way. A plain run without them evaluates the
devices differently.

Fix: every figure in the project comes from ``signoff sim`` or ``signoff run``. A deck run by
hand for a closer look takes a copy of the ``.spiceinit`` that signoff writes beside its
runs.
