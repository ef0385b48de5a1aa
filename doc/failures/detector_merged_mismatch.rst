Detector's fingers joined for speed fail two mismatch rows
==========================================================

The whole CI run at commit f604641 took 174 CPU-minutes against 150, and the detector's own
bench, finger by finger, took 33 of them. Its fingers were then joined like the core's
(``extracted = "build/merged/{cell}.spice"``, commit bd9ca81). The run at that commit took
154.5 CPU-minutes and failed two rows that the unjoined detector met:
``detector_law_mismatch`` read 0.59 dB at tt sample 9 against 0.5 dB, and
``trim_error_mismatch`` read +1.33 dB at ff_cold sample 5, where the search ran to code 15.

Cause
-----

A joined device is one instance with m, and every copy made with m shares one mismatch draw.
The PMOS mirrors are drawn as two fingers each, so joined they carry the mismatch of one
finger, larger by about the square root of two than the drawn pair's. That is pessimistic,
but the trim's miss has the same form as the one the schematic showed in samples 3, 7 and 10
at ff_cold (design failure note 'Tap-b reading blind to the trim code at ff_cold'): parts
with a large enough offset in the detector exist, and the unjoined samples of the CI run
happen not to hold one.

Fix
---

The detector keeps its fingers (commit cdd099d), so each finger draws its own mismatch as
drawn. The CPU went down instead by shortening the detector bench's runs (100 ns, the same
figures as 150 ns to 0.001 dB) and by simulating the trim's readings at written codes with the
register held as tie cells. The cause of the ff_cold miss is still open, and it is the next
work on the detector's matching.
