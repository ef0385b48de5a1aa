Start-up pull-up fails in the ss models
=======================================

The start-up pull-up was first one pfet_01v8 of W 0.42 um and L 20 um with its gate on vss.
It simulated at tt, but at ss (-40 C and 85 C, 1.62 V) ngspice stopped before the transient with
``Fatal: Pclm = -0.00102272 is not positive`` from the BSIM4 parameter check of that device.

Cause
-----

At L 20 um the device falls in a bin whose ss parameters give a negative Pclm, so the model
cannot be evaluated. The length was chosen only to make the pull-up current small.

Fix
---

The pull-up is now two devices in series (M15 and M16), each W 0.42 um and L 10 um, which are
valid at every corner. Once started they carry 0.3 uA (ss, -40 C), 0.55 uA (tt) and 0.95 uA
(ff, -40 C, 1.98 V).
