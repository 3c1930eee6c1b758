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
