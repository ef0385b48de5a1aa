Detector's square law at fast NMOS, slow PMOS and -40 C
=======================================================

Before the detector was drawn, its own bench ran at the four mixed corners with ten mismatch
samples (``signoff sim signoff/crossings/crossings.toml buffer detector testmode trim --corner
sf_cold,sf_hot,fs_cold,fs_hot --samples 10`` at commit e165e47, the detector as a schematic
with its wire loads). At fs, 1.62 V, -40 C the square law departed by up to 0.81 dB in four of
the ten samples against 0.5 dB, always at the largest tap-b tone (130 mV). One sample read
0.17 dB short of its settled value at 50 ns against 0.1 dB, and the test-mode error spread
from -0.92 to +0.00 dB. The other three mixed corners held every row.

Cause
-----

Not split by runs at this corner. The miss sits at the largest reading, so it is the
readout's range, and the runs that split the spread at the locked corners (design failure
note 'Test-mode error spread by the detector's mismatch') found the squarer pair's offset
pushing x toward the NMOS sink's triode edge, which is the same range.

Fix
---

The resize for the matching: squarer, dummy and bias diode at L 0.25 um, RL at 41 kohm, MPO
at 3.6 um, CX at 16 fF and the PMOS mirrors at W 20 L 0.5 um. Drawn and extracted, ten
samples at fs, -40 C (other draws, because the netlist changed) read the law from 0.09 to 0.29 dB (``make crossings`` at commit
248a060), and the case is kept as the row ``detector_law_mismatch_fs_cold`` of the crossings
file.
