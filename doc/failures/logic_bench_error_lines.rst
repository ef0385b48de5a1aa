Logic bench misses read as a broken run
=======================================

The first Icarus bench of lna_ctrl reported each mismatch with ``$error``, which Icarus prints
as a line starting ``ERROR:``. signoff reads such a line in a command bench's output as a
failed tool, so under the planted fault ``ctrl_sel_a_ungated`` the logic and logic_reset rows
gave no value at all ("1 of 1 runs gave no value") instead of failing on their counts. A fault
that only breaks the run is not a catch.

Fix: the bench reports a miss as a ``FAIL:`` line and an unknown output at power-up as an
``UNKNOWN:`` line, and prints ``failures``, ``unknown_outputs`` and ``checks`` at the end. With
the fault applied, the rows now read 8 failures and 4 unknown outputs.
