Model gain too high, and a deck that ran every corner at 1.8 V
==============================================================

The first model read the gain at 2.4 GHz 0.46 dB above the transistors at tt, close to the
0.5 dB limit of the ``model`` row, and it was already 0.3 dB high at 1 GHz. Probing the gate,
out and rf_out nodes of the whole circuit against the model's stages showed two causes.

- The core's deck biased the core through the isolator on its own, while in the amplifier the
  buffer draws its 3.4 mA through the same isolator. vdd_lna sat higher in the deck, so the
  core's g_m and output conductance were those of another operating point: the core gain read
  8.57 against 8.41 in the circuit at 0.1 GHz. The buffer's deck had the same fault the other
  way round, with resistors standing in for the core.
- The conductances were taken at 0.1 GHz. The core's output conductance rises with
  frequency as the cascode node loses its impedance, so a low-frequency value makes the
  model's gain too high in the band.

Fix: each block deck now holds every block that shares vdd_lna and the bias (the core's deck
carries the buffer with its input held, the buffer's and the detector's decks carry the core
with its input grounded), and every parameter is taken at 1 GHz. The error at 2.4 GHz fell to
0.22 dB at tt (``signoff sim signoff/wilmatch_lna.toml model --corner tt``).

The first run at every corner (``make sweeps``) then read the noise figure at ss_hot as
3.70 dB, where the noise bench reads 3.97 dB. The block decks carried ``.param vdd=1.8``
from the bench style, and as it came after signoff's header it set every corner back to
1.8 V. Fix: the decks take vdd from the header only, and ``model/bench.py`` refuses a deck
that sets vdd itself. The next run of ``make sweeps`` read 3.97 dB for the transistors and
3.99 dB for the model at ss_hot.
