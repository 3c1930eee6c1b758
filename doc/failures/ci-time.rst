CI: whole run over its 30 minutes
=================================

Symptom
-------
The CI run of 2026-12-20 from 15:59 took about 80 minutes on 8 cores: 46 minutes for the spec
check and 32 for the faults check. The loop bench took 29 to 32 minutes a corner, the model bench
15 to 18, and the faults check ran the model bench again for the R1 fault.

Cause
-----
The whole transistor loop needs 1.3 to 2 s of CPU a simulated nanosecond, and the specification
asks for 1 us past the release. The model bench's cold start was one 650 ns transient with 10 ps
steps. The pump bench ran 39 times at about 2 minutes each. signoff starts the oscillator and pump
benches first, so the loop bench started 11 to 13 minutes into the spec check.

Attempts
--------
1. The loop decks got the KLU solver and save only the vectors that are read (a fifth off the loop
   transient at tt). CI of 15:59: about 80 minutes.
2. The loop bench was split into the specification's two runs: a settling run around a
   behavioural oscillator and dividers fitted at the corner, and 33 reference cycles on
   transistors started in lock (failure notes on the settling step, the transistor run's drift and
   count). 12 to 14 minutes a corner side by side at load 8.
3. The model bench runs up to three ngspice jobs side by side and its cold start in two parts
   (failure note on the cold-start steps), and the pump bench finds its zero from two offsets in
   its fourth cycle (36 % shorter, failure note on its second cycle).

Result
------
The CI run of 2026-12-20 from 20:41 (clean clone, empty HOME) took about 45 minutes: build and
tests 1 minute, spec check 29 minutes, faults check 15 minutes. The loop bench took 17 minutes a
corner and the model bench 9 to 13, with the machine's load near 10 while the three corners of
each ran beside the pump's mismatch run. A second run on a clean clone from 21:27, with the machine
otherwise idle, took about 36 minutes (spec check 23, faults check 11.5, loop bench 14 minutes a
corner, model bench 8 to 10) and gave the same figures. The whole run still passes the 30 minutes
aimed at and stands in the open items as ci-time.

With the extracted pump
-----------------------
Once every bench that holds the pump simulated its extraction, and the spur bench and
``signoff/cp.toml`` were added, the CI run of 2026-12-21 from 02:11 (clean clone, empty HOME,
the machine otherwise idle) took 74 minutes: build and tests 2, ``signoff/cp.toml`` 3, the spec
check of ``signoff/towlok.toml`` 43 and its faults check 22.5. The loop bench took 19 to 24
minutes a corner, the model bench 12 to 17 and the spur bench 10. The pump's fingers were already
joined for these runs (failure note on the extracted pump's run time), which had cut a pump bench
point from 319 to 124 seconds. The faults check grew because the amplifier fault now rebuilds and
extracts the layout and reruns the pump bench on it.

Review repairs (design review E7)
---------------------------------
The runs start in the order of the limits' rows, which now list the longest benches first, so the
loop, model and spur benches start together and the pump's 39 runs fill the cores as they free up.

4. The loop bench runs its short runs side by side and its transistor run beside the settling run
   (10 minutes a corner alone, from 18.7; failure note on the loop bench's run time), and the model
   bench's cold start takes settled finals, longer steps and an early stop (4.4 to 5.0 minutes a
   corner alone, from 7.8 to 10.6; failure note on the cold start's finals). A clean-clone run on
   2026-12-21 from 09:25 took 55 minutes: build and tests 2, ``signoff/cp.toml`` 4, spec check 38,
   faults 11. The pump runs still took about 100 s each and the oscillator bench 9 minutes a
   corner at the end of the spec check.
5. The pump, div8_states and spur benches dropped CPU that served no figure (failure note on the
   short benches' CPU). The CI run of 2026-12-21 from 10:22 took 47 minutes: build and tests 1,
   ``signoff/cp.toml`` 3, spec check 32.4, faults 9.8. The loop bench took 20 minutes a corner and
   the model bench 11, at a load of 13 to 17, and the oscillator bench ran from 21.7 to 32.4 minutes
   with the other cores idle. In the faults check the R1 fault's model bench took 9.7 minutes.
6. A sweep of the oscillator bench's 16 bands in one run at each end of the control range halved
   its CPU but was not taken, because only its first band started from rest, which would ease the
   bench's check of each band's start (failure note on the short benches' CPU, attempt 4).
7. The oscillator bench runs its 32 starts from rest in three ngspice runs side by side
   (``benches/vco.py``, 4 minutes a corner instead of 8.6 alone, every band figure the same to its
   printed digits at tt and ss_hot and within 30 kHz at ff_cold). The model bench runs its band
   table as two runs, lines the pump's fb up on the detector alone and drops path work that served
   no figure (failure note on the model bench's CPU); its three corners side by side took 4.0
   minutes (``signoff sim`` of 14:01). The CI run of 2026-12-21 from 13:57 took 29 minutes: build
   and tests 1, ``signoff/cp.toml`` 2, spec check 19.5, faults 6.1, with the loop bench 13.4 minutes
   a corner, the model bench 6.3 beside it and the oscillator bench ending the spec check at 19.4.

The run of 13:57 is within the 45, 30 and 8 minutes. The machine's speed moved during the day,
though: the loop bench, whose decks did not change, took 912 s of ngspice CPU a corner in that run
against 1319 to 1345 s at 10:22. Scaled by that factor of 1.45 the run would take about 42
minutes, the spec check 28 and the faults check 8.8, which stays open as ``ci-time-margin``. The
faults check is set by the R1 fault's model bench, two corners and then the third on its two cores.

A second clean-clone run, of commit 626e366 from 15:49 with the amplifier's loop-gain bench added,
took 36 minutes: build and tests 1, ``signoff/cp.toml`` 3, spec check 24.5 and faults 6.2. The loop
bench took 1143 to 1166 s of CPU a corner, and a helper's ngspice runs held two cores for the first
13 minutes, so the machine was slower than at 13:57, yet the faults check took the same time.

A third clean-clone run, of commit 7c91b96 from 19:32 (the pump's new compensation and detector
drive, and the model's path runs kept inside the supply range), took 46 minutes: build and tests
2, ``signoff/cp.toml`` 3, spec check 30.3 and faults 10.4, so it missed all three limits. The
oscillator bench, whose decks and cells did not change, took 6.3 minutes a corner against 4.1 at
15:49, and the model bench's unchanged oscillator parts took 20 to 35 % more CPU, while the loop
bench took less CPU (1038 to 1065 s a corner). The amplifier_swap fault took 7.7 minutes against
4.9, and the r1_tenth fault 10.2 against 6.1. The path runs' CPU rose by 0.5 to 0.9 minutes a
corner. No run separates the machine's share from that of the changed pump and path runs.

A fourth run, of commit ad16c32 from 20:47 on a quiet machine (div8's new twist and its two start
cases added), took 44 minutes: build and tests 1, ``signoff/cp.toml`` 3, spec check 28.7 and
faults 9.8, so the faults check misses its 8 minutes. Its loop bench took 1147 to 1168 s of CPU a
corner, as at 15:49, so at that speed the day's later changes cost about 8 minutes: the model
bench's CPU grew by 2.1 to 2.9 minutes a corner, and the amplifier_swap, r1_tenth and
div8_plain_twist faults took 7.0, 9.7 and 4.1 minutes against 4.9, 6.1 and 2.4.


A fifth run, of commit 746bc27 from 2026-12-22 02:42 with the five-corner lock, took 34 minutes:
build and tests 1, ``signoff/cp.toml`` 1, spec check 20.3 and faults 10.9, within the 60, 40 and 12
minutes set for five corners. Its loop bench took 597 to 641 s of CPU a corner. The pump bench's
45 runs summed 25.1 run-minutes with its first run at a 7 ps step limit and its long runs ending
0.1 ns after the fourth cycle's window (failure note on the pump bench's CPU). The faults check is
set by the r1_tenth fault, whose model bench at five corners took 10.8 minutes, 1.2 minutes inside
its limit.

A sixth run, of commit 4ff20f7 from 2026-12-23 06:30 (the landed pump, with the mismatch row at
ss_cold and ff_hot), took 75 minutes: build and tests 1, ``signoff/cp.toml`` 2, spec check 50.0 and
faults 20.6, so it missed all three limits. The oscillator bench, whose cells, deck and code are
those of 746bc27, took 7.3 minutes at its longest against 3.3, and the loop bench 1150 to 1256 s
of CPU a corner against 597 to 641, so the machine ran at about half the speed of the fifth run.
The pump bench's 105 runs summed 136.9 run-minutes: 18.3 for the 15 nominal runs, 36.6 for the 30
mismatch runs at tt and 81.9 for the 60 of the project row at ss_cold and ff_hot, whose longest run
took 3.3 minutes. The r1_tenth fault took 20.4 minutes. The CI run of commit 9580e16 (2026-12-23
from 01:58), with the same circuits and benches, took about 36 minutes in all, 33 of them for
``signoff/towlok.toml``, within the 60 minutes in all; its spec and faults checks were not
recorded apart.

A seventh run, of commit 6036aa8 from 2026-12-23 18:03 (the mismatch row at the four corners other
than tt, 165 pump runs), took 51 minutes: build and tests 1, ``signoff/cp.toml`` 1, spec check 32.5
and faults 11.1, within all three limits. The pump bench's runs summed 115.4 run-minutes with the
longest at 1.5 minutes, and the r1_tenth fault took 11.0 minutes, 1.0 minute inside its limit.
