Model: cold start with longer time steps
========================================

Symptom
-------
The cold start of ``towlok.pump.startup`` took 480 to 544 s of CPU a corner in the CI run of
2026-12-20 (one 650 ns transient with 10 ps steps). Two shorter versions failed at tt on the
schematics: the same run with steps of up to 50 ps or up to 200 ps, left to the truncation
error, stopped with "timestep too small" near 450 ns (``xvco.xc2`` and ``xvco.xc3``), once the
oscillator swung fully. A version that paused ngspice every 25 ns to end the run once the
amplitude was flat stopped the same way at its first resume, at ff_cold.

Cause
-----
Both failures name the internal node of a cmim capacitor that couples the tank to a varactor.
With the oscillator at full swing, the steps that the truncation error allows were too long for
that node, and the 10 ps limit of the original run kept them short enough. Why the first step
after a resume fails was not traced further.

Fix
---
The run is split where no fine step is needed. The bias phase runs with steps of up to 200 ps
until the tail gate has moved 70 % of its way, and hands every node to a run with 10 ps steps.
At tt that hands over at 277 ns, and the start-up time is 385.5 ns against 386.0 ns from the
single run. A run with steps of up to 20 ps throughout read 386.5 ns but saved only 14 % of the
second run's CPU, so the 10 ps limit stays.

Attempts on the second run
--------------------------
The second run still took 4.6 to 7.7 minutes of CPU a corner. These runs were made by hand on
the tt handover of 2026-12-21 (277.2 ns), one ngspice job each, with ``rusage`` read at the end.

1. Steps of up to 20 ps, left to the default truncation limit: 41293 time points against 42442
   with 10 ps, with 19 % of them rejected, and no CPU saved. The truncation error holds the steps
   near 11 ps once the tank swings. Start-up 386.0 ns.
2. Steps of up to 20 ps with ``trtol`` 20: 32689 time points and 17 % less CPU than attempt 1,
   start-up 386.0 ns. With steps of up to 25 ps and ``trtol`` 20 the run stopped with "timestep
   too small" at ``xvco.xc3`` at 534 ns.
3. The detector, held in reset, replaced by sources at its reset levels: start-up 386.0 ns with
   10 ps steps and 35 % less time for each Newton iteration.

In every run 87 % of the time went to evaluating the devices, at 3.4 to 4.5 Newton iterations a
time point, so a time point costs about the same whatever the step. A step limit that resolves
only the envelope is out of reach with a transient of the tank itself.

Second fix
----------
The run is shortened instead. Its finals come from a separate settled run, and ngspice stops it
when the tank reaches 95 % of the settled amplitude (failure note "Model: cold start judged
against an unsettled amplitude"). The bias phase runs with gear, and the detector is replaced as
in attempt 3 in all three runs. Attempts 2 and 3 set the oscillator run's steps. The bias phase
with trap held its steps near 29 ps from 100 ns on, because div2 free-runs once its bias arrives,
and took 97 to 103 s of CPU at tt with or without the kicks. With gear and ``trtol`` 50 it took
22 s, handed over at 277.2 ns as before, and left every bias node within 0.1 mV of the trap run.
At tt the oscillator run now ends at 479 ns and the cold start takes 155 to 195 s of CPU in all,
against 580 s.
