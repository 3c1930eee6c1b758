Loop bench: the transistor run's step six times too large at ff_hot
===================================================================

:Block: loop bench (transistor run of the two-run loop)
:Run: ``signoff sim signoff/towlok.toml loop --corner ff_hot`` on the extracted pump and the other cells' schematics, before and after the fix

Symptom
   The transistor run is meant to start in lock with fb 60 ps late. At ff_hot it started 367 ps
   late (371 ps from the settling run's lock offset), so its last 20 reference cycles still held
   the step's undershoot: the largest offset there read 46.9 ps, against 12.8 ps at the other
   corners. The gap to the model over that window read 14.2 ps, although the model followed
   the whole response within 7.0 % of the step. At ss_cold the step was 81 ps and at tt 65 ps.

Cause
   The reference source's delay came from the probe's first fb edge, and the probe runs at the
   preset, while the transistor run starts at the lock voltage of the fitted curve (0.4549 against
   0.4717 V at ff_hot, Kvco -329 MHz/V). Over the 40 ns before the release the tank therefore
   ran about 5.5 MHz slower in the transistor run and reached the release 55 ps later in its
   cycle (tank crossings at 39.1682 and 39.2234 ns). The dividers then let fb go a further tank
   cycle later, and fb's first edge came at 41.1224 ns against the probe's 40.8152 ns.

Fix
   The transistor run first runs the probe's deck at its own start voltages (``transistor
   probe``) and takes fb's first edge and the reference path from it. That probe put fb's first
   edge at 41.1224 ns at ff_hot, where the transistor run found it. The bench prints the probe's edge as ``transistor_first_fb_ns`` and the step from
   the lock offset as ``transistor_step_ps``:

   ======= ================ ================ =========================== =========================
   corner  step before (ps) step after (ps)  largest offset after (ps)   gap to the model after (ps)
   ======= ================ ================ =========================== =========================
   tt      65.0             60.9             12.4                        4.4
   ss_cold 81.1             66.8             21.9                        7.4
   ff_hot  371.3            64.2             12.1                        3.1
   ======= ================ ================ =========================== =========================

   The probe adds one 46 ns run of the whole loop, about 42 s of CPU a corner on the machine of
   these runs, ahead of the transistor run.
