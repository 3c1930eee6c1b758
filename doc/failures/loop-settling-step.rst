Loop bench: fb edges of the settling run misplaced by large time steps
======================================================================

:Block: loop bench (settling run, behavioural oscillator and dividers)
:Run: the settling deck of ``benches/loop.py`` by hand at tt, 320 ns, on the CI netlists of the schematic

Symptom
   With a largest time step of 50 ps the settling run took 36 s of CPU for 320 ns, but the
   offsets jumped by up to 12 ps from one reference cycle to the next (-17.9, -5.7, -15.5 ps)
   and kept a three-cycle pattern of 5 to 8 ps in lock. The same deck with a 10 ps step gave a
   smooth response. XSPICE's ``d_osc`` in place of the tanh edge took 68 s and still scattered
   the offsets by 0.5 ps, and its rectangle-rule phase left the response up to 3 ps from the
   10 ps run.

Cause
   The model's fb edge is a smooth function of time and the integrated phase, so it carries no
   breakpoint. A step of 50 ps can pass over most of a 32 ps edge between two flat points,
   where the truncation-error estimate sees nothing to refine.

Fix
   The settling run's largest step is 20 ps. It stayed within 1.7 ps of the 10 ps run over the
   200 ps step (0.7 ps in lock) and took 61 s of CPU for 320 ns against 99 s, so about 3 minutes
   for the whole 1 us run.
