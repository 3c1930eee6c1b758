Loop bench: transistor run started off its lock frequency
=========================================================

:Block: loop bench (transistor run of the two-run loop)
:Run: ``signoff sim signoff/towlok.toml loop --corner tt`` (schematic), and an open-loop copy of its transistor deck, 150 ns

Symptom
   The transistor run started from the settling run's final filter voltages with fb 40 ps late.
   Its offset fell through the lock offset after 12 reference cycles and reached 15 ps beyond it
   after 22, while the model, which matched the settling run within 3.0 % of its 200 ps step,
   still had 2 ps of the step left. The model's gap to the transistor run was 37.9 % of the step,
   against 20 %.

Cause
   The fitted curve comes from oscillator runs counted 18 to 30 ns after start-up, and the
   transistor oscillator keeps speeding up after that. With the pump off and vcp started at
   0.4774 V, it ran at 4.00054 GHz from 20 to 30 ns, 4.00111 GHz from 110 to 120 ns and still
   4.00117 GHz at 140 ns. Over the same time the tail gate (pbias, 20 pF) rose 0.6 mV and vvar
   0.8 mV. The oscillator's start-up also drew 7 mV off vcp for a few nanoseconds, which C1
   refilled within about 50 ns. The transistor run therefore began about 1 MHz fast, which adds
   a phase ramp of about 1 ps a reference cycle to the pump's correction.

Fix
   The two runs release div8 at 40 ns instead of 20 ns. The probe counts the free-running
   oscillator over the 14 ns before the release, at the preset, and the transistor run's filter
   voltages are moved from the settling run's by the control step that takes the gap between
   that count and the fitted curve back out (``towlok.fallback.lock_start``). The step of the
   transistor run is 60 ps, so the drift that is left after the release (about 0.3 MHz over the
   run in the open-loop copy) stays a small part of it. The bench prints the gap as
   ``free_running_gap_mhz``.

   With that, the model's gap to the transistor run at tt fell from 37.9 % to 18.2 % of the
   step (13.1 % at ss_hot, 10.0 % at ff_cold, the three corners side by side with a 33-cycle
   run). The gap that is left still has the transistor run faster than the model from its first
   cycle on. A frequency offset of 1 to 1.5 MHz added to the model's curve fits it within
   3 ps at tt, so about 1 MHz of in-loop offset remains that the free-running count before the
   release does not show. Its causes and their fix are in the failure note on the transistor
   run's in-loop offset.
