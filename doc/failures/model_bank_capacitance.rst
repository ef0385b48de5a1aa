Model trim step too large with R_F alone moving
===============================================

The first model of the R_F bank moved R_F alone with the code, from its values at codes 0 and
15, and kept every other parameter at the reset code's. Its bench run at tt (``signoff sim
signoff/wilmatch_lna.toml model --corner tt --schematic``, on a working tree that differed
from commit 39b2559 only in that) printed the ratio at code 15 as 16.15 dB and the step as
0.146 dB a code. A whole parameter set taken from the same run's core deck at code 15 gives
15.96 dB, and a step of 0.130 dB. ff_hot read 0.17 dB high at code 15 in the same way.

Cause: the bank moves capacitance as well as resistance. Each closed unit switch puts its
channel on the gate, and an open leg leaves its switch's drain and its poly on out, so from
code 0 to code 15 C_g falls by 50 fF, C_o rises by 20 fF and C_f by 3 fF at tt. With the
3 nH series inductor ahead of it, the gate's capacitance steps the voltage up at the gate, so
less C_g leaves less of V(rf_in) there. Putting code 15's C_g into the R_F-only set lowers
the ratio by 0.145 dB, and code 15's C_o by 0.052 dB more, so the model with both held at the
reset code's values made the ratio rise too fast with the code.

Fix: ``extract.bank`` reads C_f, C_g and C_o at both end codes beside R_F, and the model
takes each as linear in the closed unit legs, C(code) = C(15) + (15 - code) (C(0) - C(15)) /
15. The ratio then lies within 0.008 dB of a parameter set taken at each of the sixteen codes
(core deck run by hand at every code at tt and ff_hot), and the step at tt is 0.131 dB.
