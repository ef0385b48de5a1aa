Startup bench took steps too long for the tone
==============================================

The startup bench ramps vdd over 10 us and then 1 ms, with TMAX of 20 ns so that the ramps
stay short in CPU time. The first run left one sample in the 4 ns window, and a run with a
5 ps pacer still left 73, fewer than the 8 per period that the Fourier fit needs.

Cause: ngspice's truncation-error control sees only a 20 mV tone on a 1.8 V circuit, so it
keeps steps of about 55 ps, and a PULSE source with zero pulse width sets too few
breakpoints to shorten them.

Fix: a pacer source (PULSE with 2 ps edges, 3 ps width, 10 ps period, on a resistor of its
own) starts 20 ns before the window. Its edges are breakpoints, so ngspice steps a few ps
there. Both ramps read 12.62 dB at tt against 12.62 dB from the function bench, in 45 s of
CPU.
