Loop bench: runs one after another on the critical path
========================================================

:Block: loop bench (``benches/loop.py``)
:Run: ``signoff sim signoff/towlok.toml loop`` at tt, ss_hot and ff_cold (extracted pump, other cells schematic), on a machine shared with other benches

Symptom
   The loop bench took 17.2 minutes alone at tt and 19 to 24 minutes a corner in the CI run of
   2026-12-21 from 02:11, the longest bench of the spec check. Run again at tt it took 18.7
   minutes: search 0.7, third point and varactor load 0.7, probe 2.0, settling run 6.7 and
   transistor run 8.7.

Cause
   Every ngspice run waited for the one before it. The settling run needed the probe's fb edge,
   and the transistor run needed the settling run's final voltages and lock offset, so the two
   long runs (400 and 514 s of CPU at tt) were added up.

Attempts
   1. The short runs go side by side, at most three ngspice runs at once (``spice.JOBS``): the
      third point of the curve, the varactor's load and the probe, then the model's two runs of
      the drift and the pump's first pulses in the slots that free up.
   2. The transistor run starts at the fitted curve's lock voltage with no current in the filter
      (failure note on the transistor run's in-loop offset), so it no longer waits for the
      settling run and the two long runs go side by side.
   3. Longer time steps in the settling run failed. A 200 fF sense capacitor behind 100 ohm on
      the model's fb edge, so that the truncation error sees the edge, with the largest step at
      50 and 100 ps took 254 and 223 s of CPU against 400 s at 20 ps, but moved the offsets by up
      to 13 and 27 ps and the lock offset from -3.4 to +5.6 and +9.5 ps. The detector's own
      edges are not held by the step control either, so the step stays at 20 ps.

   The saved vectors are the ones the bench reads. The 40 ns before the release hold the
   oscillator's start and the probe's 14 ns count, and cost 4 % of the settling run's steps.

Result
   The bench through ``signoff sim``, one corner at a time, with other benches on the machine
   (load 4 to 7 on 8 cores). CPU seconds by run:

   .. list-table::
      :header-rows: 1

      * - run
        - tt
        - ss_hot
        - ff_cold
      * - search (two or three oscillator runs, one after another)
        - 38
        - 50
        - 28
      * - third point
        - 19
        - 14
        - 15
      * - varactor load
        - 17
        - 16
        - 16
      * - probe (46 ns of the whole loop)
        - 111
        - 118
        - 135
      * - free-running oscillator (174 ns)
        - 90
        - 101
        - 115
      * - pump's first pulses (25 ns)
        - 12
        - 16
        - 16
      * - settling run (1040 ns)
        - 415
        - 394
        - 400
      * - transistor run (173 ns)
        - 453
        - 404
        - 452
      * - whole bench, block measurements included
        - 1156
        - 1113
        - 1176
      * - wall time (minutes)
        - 10.1
        - 9.5
        - 10.3

   The wall time is the search, the probe and the longer of the two long runs. The drift and
   first-pulse runs add 110 to 130 s of CPU a corner that runs beside the probe.
