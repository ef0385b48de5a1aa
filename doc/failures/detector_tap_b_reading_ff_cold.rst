Tap-b reading blind to the trim code at ff_cold
===============================================

With the detector resized for its matching, the trim's mismatch row at ff_cold misses in three
of ten samples (``signoff sim signoff/wilmatch_lna.toml trim --corner ff_cold --samples 10
-j 2`` at commit 7473790). Samples 3, 7 and 10 end at code 15, 1.39, 1.29 and 1.37 dB over the
target; the other seven end from -0.18 to +0.03 dB, and the nominal run at +0.003 dB.

In samples 3 and 7 the tap-b tone-on reading is the same at codes 3, 6 and 15 to within 10 uV
(1.01062 V in sample 3, 1.27839 V in sample 7), while the tap-a readings move with the code.
G_t then rises only by what the tap-a reading loses, so each step reads far smaller than the
model's, and the secant walks the search to the top code. In sample 2 the same reading rises
by 8 mV from code 3 to code 6, as it should.

Cause
-----

Not found. A reading that holds to 10 uV while rf_out's tone grows points at a stage that
limits, not one that compresses; which stage does so in these samples has not been
traced. The testmode bench at ff_cold reads every sample within 0.14 dB of the others, but
its samples are other parts (the draws follow the order of the netlist, see 'Test-mode error
spread by the detector's mismatch').

Fix
---

None found on the schematic. With every block drawn and extracted, the same command reads
``trim_error_mismatch`` from -0.04 to +0.08 dB at ff_cold (commit 3e6455a), and no sample's
tap-b reading stays put across codes. Those are other draws, because the extracted netlist
has other devices in another order, so the schematic's samples 3 and 7 were not reproduced,
and the limiting stage in them was not traced.

With the detector's fingers joined (commit bd9ca81), which gives each mirror one draw for its
two fingers, ff_cold sample 5 of the CI run failed the same way, +1.33 dB at code 15
(design failure note 'Detector's fingers joined for speed fail two mismatch rows'). The
failure therefore belongs to the design's large-offset parts and not to the schematic alone.

