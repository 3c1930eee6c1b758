logic: first lock window counted short
======================================

The first window after the loop was closed took its starting sample at the edge that released
div8, and its end sample 64 cycles later. A sample shows the fb count of two ``clk_logic`` cycles
earlier, so that window covered only about 62 cycles of fb and counted about 250 instead of 256.
The first lock group therefore always failed, and lock came two windows (2 us) late.

The close step now holds div8 in reset for 4 cycles, so the frozen count reaches the sample
before the release, and the first window in the track state is ``SAMPLE_DELAY`` cycles longer.
Both Icarus and Yosys refuse a package whose hold is not longer than ``SAMPLE_DELAY``.

It was seen in an Icarus run of the RTL with an ideal fb source (a bench kept outside the
project), which locked after four windows instead of two. After the fix the same run locked
after two windows.
