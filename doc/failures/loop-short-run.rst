Loop bench: lock judged while the step's tail still crept
==========================================================

:Block: loop bench (run length and lock rows)
:Run: ``benches/loop.py`` at tt, 340 ns, with every block on transistors and with every block as a stand-in

Symptom
   The lock rows were judged over the last 20 reference cycles of a 340 ns run. On transistors
   the mean offset there was -9.9 ps and still moving (1.4 ps between the two 10-cycle halves),
   so the rows were met by a loop that had not settled. The same rows would also pass a loop
   running open 2.5 to 3 MHz off frequency, whose offset sweeps about 55 ps over those 20
   cycles.

Cause
   The R1-C1 zero sits at 0.41 MHz, so the last part of the step response decays with a time
   constant near 390 ns. A run of 320 ns after the release ends inside that tail, and a window
   of 20 cycles can't tell a slow drift from a settled offset.

Fix
   The loop now runs 1 us after the release. The bench prints ``drift_ps``, the change of the
   mean offset between the last 10 reference cycles and the 10 before, held to 2 ps by the row
   ``lock_drift``, which an open loop 2.5 MHz off frequency misses by more than ten times. The
   starting step is printed with its sign and held to at least 150 ps by the row
   ``initial_step``, so a run that never got its step can't pass the lock rows either.
   ``tests/test_measure.py`` holds both cases with synthetic edges. On the schematic at tt, the
   1 us run (``signoff sim`` of the loop bench) read a drift of 0.22 ps and a lock error of
   0.55 ps.
