Power-down outputs left untimed by the flow
===========================================

With en added to lna_ctrl, the flow ran to the end, but its report refused the run: the
route, setup and hold rows read nothing, and the timer listed pd and pd_n as unconstrained
endpoints.

Cause
-----

The SDC gave input delays only to tm_en, tm_sel, trim_we and trim_d. pd and pd_n depend on en
alone, so no path to them started from a timed input, and ``flow/report.tcl`` refuses any
port that is not on a timed path.

Fix
---

en is timed as a clocked input, changed on the falling edge of clk like tm_en. It reaches the
decode as tm_en does, and the write clock bounds its paths in the same way. A max delay as on
rst_n was tried first and left pd and pd_n untimed. The routed block then met setup by 3.91 ns
and hold by 0.15 ns.
