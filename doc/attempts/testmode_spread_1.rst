Test-mode spread, attempt 1
===========================

Change: M1, M2 and MNG from L 0.15 to 0.25 um at the same widths, RL from 20 to 33 kohm
(L 21 to 35 um) and MPO from W 7 to 5.4 um. The longer squarer copies MNG's current more
closely over the corners and has a smaller offset against its dummy, so node x no longer
falls to the NMOS sink's triode edge at ff_cold. RL and MPO bring the tap-a reading back
and keep x at rest where it was.

Run: ``signoff sim signoff/wilmatch_lna.toml testmode --samples 10 -j 2`` on the schematic,
with the sizes above on top of commit e165e47.

Result: the error runs from -0.629 dB (ss_cold sample 2) to -0.097 dB about a mean of
-0.228 dB. ss_cold sample 2 lies 0.401 dB under the mean, just outside the window.

=======  ================  ==========
Corner   Error, dB         Mean, dB
=======  ================  ==========
tt       -0.216 to -0.137  -0.182
ss_hot   -0.331 to -0.194  -0.261
ss_cold  -0.629 to -0.190  -0.415
ff_cold  -0.173 to -0.097  -0.138
ff_hot   -0.161 to -0.129  -0.142
=======  ================  ==========

The ff_cold spread fell from 0.51 to 0.08 dB. At ss_cold the widest samples are now set by
the tap switches: sample 2 loses 0.25 dB more on its tap-b path than sample 3 does, in small
and large signal together, because the switches have the least overdrive at this corner.
