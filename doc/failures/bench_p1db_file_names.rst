Compression bench wrote one file for every level
================================================

The first p1db bench wrote each level with ``wrdata level_$amplitude.dat``. ngspice read
``$amplitude.dat`` as the variable name, so every level went to one file named ``level_``
and overwrote the last, and the post script found no level files.

Fix: the name is written ``level_{$amplitude}.dat``. The post script fails when it finds no
level files, which is how this was caught.
