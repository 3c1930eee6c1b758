Loop bench: bring-up stand-ins stopped by the KLU solver
========================================================

:Block: loop bench (preset search with stand-ins, ``bringup/towlok.toml``)
:Run: ``signoff sim bringup/towlok.toml loop --corner tt`` with every block as a stand-in

Symptom
   The first oscillator run of the preset search stopped with "Timestep too small" at 10 fs,
   so the bench printed no figure. The same run had locked with a 7.5 ps lock error before the
   loop decks took the KLU solver.

Cause
   The stand-ins' XSPICE bridges and behavioural integrators do not converge at the first time
   step with ``.option klu``. The transistor cells run with it.

Fix
   The bench drops KLU whenever a stand-in is named. The same run then locked again with a
   lock error of 7.5 ps and a count error of 0.
