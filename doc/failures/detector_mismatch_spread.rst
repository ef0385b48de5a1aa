Test-mode error spread by the detector's mismatch
=================================================

The gain trim needs every part's test-mode error within 0.4 dB of the mean that it
subtracts. With ten mismatch samples at each of the five corners the error ran from
-0.668 dB (ss_cold sample 2) to +0.303 dB (ff_cold sample 5) about a mean of -0.156 dB
(``signoff sim signoff/wilmatch_lna.toml testmode --samples 10 -j 2`` at commit e165e47).
Three samples lay outside the window:

=================  ========  ==============
Sample             Error dB  From mean, dB
=================  ========  ==============
ss_cold sample 2   -0.668    -0.512
ff_cold sample 5   +0.303    +0.459
ss_cold sample 4   +0.254    +0.410
=================  ========  ==============

Same samples in two benches
---------------------------

The kit draws each device's mismatch with ``AGAUSS`` inside the device's own subcircuit, so
ngspice takes the draws from one seeded sequence in the order in which it expands the
instances. A device's draw depends on how many devices come before it in the netlist, not
on its instance path. Printing ``delvto`` of M1, M2, MSA, MSB and MNG from an operating
point showed different values in the detector bench and in the testmode bench for the same
sample (ss_cold, samples 1 to 3; M1 of sample 1 has 32.6 mV in the detector bench and
34.5 mV in the testmode bench). The detector bench's sample N is therefore a different part
from the testmode bench's sample N.

To compare like with like, the split below was run on a copy of the testmode deck with the
same netlist, so every draw is the testmode bench's own. The copy adds measurements only:
the mean of node x, the mean drain currents of M1 and M2, and the peak-to-peak swing of
rf_in, rf_out and g in each reading. Its ``gain_error_db`` equals the testmode bench's in
all twenty samples at ss_cold and ff_cold.

Split of the error
------------------

Each part is a ratio in dB between the tap-b and the tap-a reading, taken at one stage of
the chain, less the same ratio at the stage before it:

* path: the small-signal loss of the two tap paths into g (``path_b_db - path_a_db``)
* large-signal path: the swing ratio on g against the small-signal ratio
* squarer: the rise of the M1-M2 current against the square of the swing on g
* mirror and load: the rise at x against the rise of the M1-M2 current
* follower: the rise at det_out against the rise at x

The amplifier's own compression at -25 dBm (rf_out's swing against the .ac gain, about
-0.25 dB at ss_cold and -0.08 dB at ff_cold) is common to every sample.

========  ======  =======  ========  ========  ======  ========  ========  =====
Sample    Error   Path     Path,     Squarer   Mirror  Follower  x at     I(M1)
                           large                                 rest V    uA
========  ======  =======  ========  ========  ======  ========  ========  =====
ss_cold 2 -0.668  -0.144   -0.270    -0.130    +0.125  +0.028    0.296     3.84
ss_cold 4 +0.254  +0.038   -0.134    +0.119    +0.368  +0.068    0.231     1.50
ff_cold 5 +0.303  -0.008   about 0   -0.165 *  +0.466  +0.011    0.168     16.9
ff_cold 1 -0.207  -0.003   about 0   -0.160 *  -0.050  +0.006    0.573     18.2
========  ======  =======  ========  ========  ======  ========  ========  =====

\* squarer and large-signal path together. All figures in dB except the last two columns.

Cause
-----

Two faults add up.

At ff_cold, M1 against M2 moved node x by up to 0.4 V. In the four samples where x rested
below 0.19 V, the NMOS sink that takes three times the dummy current out of x had so little
drain voltage that its output conductance loaded RL. The small tap-a reading saw the lower
load and the large tap-b reading pulled x up into saturation, so the mirror and load part
rose by 0.27 to 0.47 dB. The six samples with x above 0.27 V read within 0.05 dB of each
other.

At ss_cold the squarer ran at 1.5 to 3.8 uA where MNG, the diode that sets its gate, ran at
16 uA: the 2:5 width ratio gives 6.5 uA. With L of 0.15 um the drain-induced threshold shift
is large, and M1's drain (0.50 V) sits well below MNG's (0.69 V), so M1 copied MNG poorly and
its current depended steeply on its threshold against MNG's. The squarer's departure from
square law and the additive part of the mirror both follow that current (-0.13 dB and
+0.13 dB at 3.8 uA, +0.12 dB and +0.37 dB at 1.5 uA). The tap switches, with the least
overdrive at this corner, add their own spread of 0.36 dB (small- and large-signal path
together, ss_cold samples 2 and 3). Leakage of the open tap is inside the path figures,
because the small-signal path is taken with both taps driven by the amplifier.

Fix
---

M1, M2 and MNG went from L 0.15 um to 0.25 um at the same widths. M1 now copies a quarter of
MNG's current at ss_cold and 0.36 of it at ff_cold (0.17 and 0.56 before), and the larger gate
lowers the offset of M1 against M2, so x stays clear of the sink's triode edge. The tap
switches went from W 2 to 3 um, which narrows the spread of the tap-b path at ss_cold. Both
changes load g and lower the tap-a reading, so RL went from 20 to 41 kohm (L 21 to 43 um).

The larger load cost the detector bench its settling and its law under mismatch at ss_hot,
so MPO went from W 7 to 3.6 um (x rests near 0.36 V at tt), CX from 32 to 16 fF, and the
PMOS mirrors from W 40, L 1 um to W 20, L 0.5 um, whose gate area on d1 had set the slowest
pole of a reading.

With these sizes the error runs from -0.550 dB (ss_cold sample 2) to -0.063 dB (ff_cold
sample 4) about a mean of -0.232 dB, within 0.32 dB of the mean in all 50 samples (same
testmode command, third attempt). The three attempts and their figures are recorded in
"Test-mode spread, attempt 1" to "attempt 3".
