Function bench read before the circuit had settled
==================================================

The first function bench ran 12 ns and took the gain over the last 4 ns. It read 12.81 dB at
tt, while the startup bench, which had 200 ns of tone before its window, read 12.62 dB at
the same corner. A 40 ns run of the function bench read 12.62 dB.

Cause: the input network and the gate's self-bias take several nanoseconds to settle after
the tone starts, so the 8 to 12 ns window still held part of the start transient.

Fix: the function bench runs 40 ns. The two benches now agree within 0.01 dB at tt.
