div8_states: a ring that never joins gave no figure
===================================================

Symptom
-------
In the CI run of 2026-12-20 from 15:59 the planted fault ``div8_plain_twist`` left div8 in its
second cycle, but ``towlok.states`` stopped with "fb never settles to one high and one low run in
8 cycles" at every corner. The bench printed no ``join_cycles``, and the faults check counts a run
without a value as no catch, so the run ended SIGNOFF FAIL on that fault alone.

Cause
-----
``join_cycle`` raised an error for a clean fb pattern that never settles into the count, the very
case that the row exists to fail.

Fix
---
A ring that has not joined by the end of the run gets the run's length (33 cycles) as its join, and
the bench names the state and its pattern. Unreadable or undecided fb levels still raise. On a
patched copy at tt the fault read 33 cycles against 8, and the faults checks of the CI runs from 20:41
and 21:27 caught it.
