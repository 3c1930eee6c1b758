logic: a short fb outage after lock latched band_fail
=====================================================

After a loss of lock the sequencer went through the start wait (1.024 us) and searched again once.
If fb was still dead in the first count window, that window counted 0 and the search raised
``band_fail``. State 7 had no exit but a restart or ``rst_n``, so an fb outage of more than about
3 us after lock ended with ``band_fail`` set and the loop open while the oscillator ran again. A
relock also searched from band 8 every time, so with the target midway between two bands it could
land in either of them from one relock to the next.

A relock now waits ``RELOCK_HOLD_CYCLES`` (2.048 us) before each of up to ``RELOCK_TRIES`` (4)
tries, and a failed try starts the next one. Only the last failure raises ``band_fail``, at most
about 14.2 us after fb stops. State 7 goes on counting fb and is left at the first window that
counts fb after one that counted none, with a new relock. Each try counts the band held at the
loss first and keeps it when it counts within ``HELD_BAND_COUNTS`` (2) of 256. Status bit 4
records a band failure until it is cleared. The relock's wait replaces the start wait that the
note "relock searched before the preset had brought vcp back" describes.

The fault is design review E5. The logic bench (Icarus, 2026-12-21) with its new cases, run on the
logic before the fix, gave 15 failed checks. The 5 us and 20 us outages ended with ``band_fail``
set and no lock, an oscillator that started late never cleared ``band_fail``, and four relocks at
a target midway between bands 9 and 10 gave bands 10, 10, 9 and 10. After the fix every case
passes, and the four relocks stay in band 10 with no other band tried.
