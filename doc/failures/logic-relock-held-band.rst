logic: a relock kept a held band that the trim table could not serve
====================================================================

A relock kept the band held at the loss whenever that band counted within ``HELD_BAND_COUNTS``
(2) of 256 at the preset. The count alone does not show where the band will lock. At ff_cold
band 9 counts 258.53 and reads 258 at some phases of div8's start, so it was kept. The trim table
gives code 15 for band 9 at +2, the end of the pump's range, and the loop then locks at 0.794 V,
where Kvco has fallen to -116 MHz/V. The bandwidth is 3.68 MHz with 1.28 dB of peaking, against
the bandwidth row's 5.6 to 10.4 MHz (model on the ff_cold calibration, design review E15). A cold
start at ff_cold locks in band 8 instead.

The trim step now also judges a relock's held band. When the table's code for the band and its
residual is 0 or 15, the band is refused and the binary search follows as after reset, so the
relock ends in the band nearest 256 with a code that the trim can hold. An end code is where the
trim's fit is pinned with a voting corner still short of the designed gain, so it marks exactly
the entries that the table cannot serve.

The logic bench's case relock_held_band_ff_cold locks in band 9 on the ff_cold table scaled so
that band 9 counts 256, moves to the ff_cold table itself, and slips four times at four phases of
div8's start. On the logic before the fix (Icarus, 2026-12-21) band 9 read 258 in two of the four
relocks and was kept with code 15, and the bench gave 4 failed checks of 204, all in this case.
After the fix every relock reads band 9 (258, 258, 259, 259), searches, and locks in band 8 with
code 8 (7.34 MHz, 0.86 dB, model), 10.38 or 12.42 us after the loss.
