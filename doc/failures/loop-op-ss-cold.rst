Loop and spur benches: no operating point at ss_cold
====================================================

:Block: loop and spur benches (``towlok/loop_runs.py``), their whole-loop probe first
:Run: ``signoff sim signoff/towlok.toml loop --corner ss_cold`` and ``spur --corner ss_cold`` on the extracted pump and the other cells' schematics, and hand runs of the probe's deck at ss_cold

Symptom
   At ss_cold (ss, 1.14 V, -40 C, worst-case passives) both benches stopped in the probe, the
   46 ns run of the whole transistor loop that gives fb's first edge. Dynamic gmin, true gmin and
   source stepping failed, with the singular matrix at the detector's ``xm_release_hold``, and
   the transient's start failed with ``Timestep too small`` at ``ref_in``. The oscillator runs of
   the search and the pump's first-pulse run before it had converged, so neither bench gave a
   figure at that corner (design review E14).

Cause
   The solver, not the bias. This is the start of the failure note on the pump bench's operating
   point at ss_cold: with ref_in, fb and the 2 GHz clock still, the detector's ``up_state`` and
   ``dn_state``, div8's outputs and stack nodes and div4's two TSPC outputs have no DC path but
   leakage, which at ss and -40 C is too small for the matrix. Hand runs of the probe's deck at
   ss_cold located them:

   ==================================================== =============================================
   pins (``.ic`` at 0 V)                                 operating point
   ==================================================== =============================================
   none                                                 every stepping fails, ``ref_in``
   detector states, div8's ``q1`` to ``q4`` and stacks  gmin stepping fails, source stepping converges
   the same and div4's ``q1`` and ``q2``                dynamic gmin stepping converges
   ==================================================== =============================================

Fix
   Every deck of ``towlok/loop_runs.py`` that holds these cells starts them pinned with
   ``.ic``: the whole-loop deck (probe and transistor run) the detector, div8 and div4 under
   ``xtop``, and the settling run, the spur bench's lock run and the first-pulse run the detector
   and div4. The detector is held in reset by ``pfd_en`` and div8 by its reset until the release,
   which leave them in the same state. The oscillator decks hold only the bias, oscillator, div2
   and driver, which have no such node, and they converge at ss_cold as before.
   ``tests/test_loop_pins.py`` checks that each pin names a net of its cell, since ngspice drops a
   pin on a missing node with a bare warning.

   Both benches now run at ss_cold and meet every row there, in band 10 at a preset of 0.660 V
   and code 8:

   ========================================================== ===========
   figure at ss_cold                                          value
   ========================================================== ===========
   lock error, last 20 reference cycles (settling, ps)        5.63
   drift of the mean offset (settling, ps)                    0.16
   phase step at the release (settling, ps)                   203.8
   count error (transistor)                                   0
   gap to the model over the last 20 cycles (transistor, ps)  7.42
   part of the step removed, against the model's              0.954
   model against the loop, largest gap (% of step)            11.1
   output swing (mV pp)                                       550
   duty cycle, worst cycle (%)                                50.0
   power (mW)                                                 12.5
   reference spur (dBc)                                       -81.0
   vctrl wander (uV pp)                                       43.9
   ========================================================== ===========

   At tt the pins moved the loop bench's figures by 0.013 ps (lock error), 0.04 ps (the
   transistor run's largest offset), 0.012 ps (initial step) and 0.002 % (model gap), each
   within the last digit of the results table (runs of the bench before and after the pins).
