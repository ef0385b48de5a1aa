Detector offset at the floor of its range
=========================================

After the power-down devices were added, the testmode row missed at tt. One of its ten
mismatch samples read the gain 1.74 dB high, while the other nine read +0.03 to +0.28 dB.
In that sample det_out idled at 0.62 V with the tone off, against 0.74 to 1.18 V in the
others, and both rises had shrunk (tap a 1.0 mV against 3.0 to 3.7 mV).

Cause
-----

The added devices moved the order of the mismatch draws, so each sample number stood for a
new part. The design had not changed. Node x sums three times the squarer's current, less
three times its dummy's, with MPO's standing current into RL. The squarer pair's offset
moved x by about 0.17 V rms over mismatch, while x idles near 0.36 V. The part with x at
0 V left the NMOS sinks of the subtraction in triode. The readings lose their square law
well before that. Parts with x at 0.1 to 0.2 V already read 0.1 to 0.3 dB high. With ten
samples of one draw sequence, the earlier runs had simply held no such part. About one part
in fifteen would have failed.

Fix
---

RL is halved to 20.5 kohm, and MPO is doubled to W 7.2 um, so x still idles near 0.36 V while
the offset's swing at x is about 40 % smaller. On the schematic, at tt and ss_cold over ten
samples each, the spread of det_out fell from 0.17 to 0.10 V rms, which leaves about three
sigma to either end of x's range. The readings halve with RL, so the tap-a rise falls further
under the plan's 5 mV floor, and the production test's floors on the rises are lowered to
match.
