Pump, oscillator, div8 and spur benches: CPU beside the loop bench
==================================================================

:Block: ``benches/pump.sp``, ``benches/div8_states.sp``, ``benches/spur.py``, and a version of ``benches/vco.sp`` that was not taken (design review E7)
:Run: ``signoff sim signoff/towlok.toml BENCH --corner tt`` and ``--corner ss_hot`` with ``-j 1``, into ``build/h_short/``, before and after, on a machine shared with other benches (load 6 to 20 on 8 cores)

Symptom
   While the loop bench holds three cores, every other bench of the spec check must finish on
   the other five. At tt the pump bench's 33 runs (the corner row and the mismatch run) took
   3296 s of CPU, the oscillator bench 590 s, the spur bench 351 s and div8_states 158 s.

Cause
   Each pump run computed its operating point three times, and each time dynamic and true gmin
   stepping failed before source stepping found it (7 s each, a fifth of the run). Its two 19 ns
   transients kept every node, at a 5 ps step limit that sets most of their 4411 points. The
   oscillator bench started each of its 32 band ends from rest and waited 22 of 28.5 ns for the
   varactor bias. div8_states ran each of its 16 states at the 5 ps step that ngspice takes by
   default. The spur bench's probe ran 46 ns of the whole transistor loop (39 % of its CPU) and its
   lock run settled for 400 ns.

Fix
   The pump deck gives up gmin stepping after ten spice3 steps (the operating point is the same
   within 3 uV), saves only the three vectors it reads, and limits the step of its two long
   transients to 7 ps. div8_states limits its step to 50 ps and saves fb alone. The spur bench's
   probe releases div8 at 20 ns, and its lock run settles for 320 ns. The oscillator bench is
   unchanged (attempt 4).

Attempts
   1. Skipping gmin stepping, or the KLU solver, found the pump deck's operating point on the
      transistors but not on the ideal stand-ins of ``tests/test_pump_decks.py``, where source
      stepping fails. With ten spice3 gmin steps the stand-ins converge in gmin stepping and the
      transistors in source stepping.
   2. A 20 ps step in the pump deck's first run moved fb's first edge by 7.5 ps on the stand-ins,
      and their static phase error from 20.0 to 21.5 ps, so that run keeps 5 ps. A 10 ps step in
      the long runs moved the figure by up to 0.16 ps on the transistors (mismatch sample 5 at
      0.4 V) and 7 ps by up to 0.11 ps. Releasing the divider 2 ns earlier moved it by 0.11 ps
      (failure note on the pump bench's start).
   3. The oscillator sweep in Gray order toggles one bit a step, but a lone switch of bit 2 or 3
      pulled the frequency up to 9 MHz off, further than the binary order's combined switches and
      for as long. With one 4 ns wait after every switch, band 8 read 2.9 MHz low and bands 4 and
      12 lost 0.8 to 1.5 % of swing over the count, so the wait was made to follow the largest bit
      that switches.
   4. That sweep (one run at each end of the control range, band 0 from rest and each later band
      counted after its switch, with ``towlok.tuning`` failing a count that ran into the next
      switch) halved the oscillator bench's CPU and moved its bands by 1.2 MHz at most, but it was
      not taken. Only band 0 starts from rest in it, so a band that cannot start by itself is
      caught only if its ring decays by more than 3 % over the count, which needs a time constant
      below about 160 ns. Starting every band from rest catches a slower decay too, because its
      ring stays near the size of the start-up kick, below div2's floor. The bench keeps its 32
      starts from rest, so its check of each band is not eased.

Result
   CPU seconds through ``signoff sim``, one corner at a time (the runs after had the heavier load):

   .. list-table::
      :header-rows: 1

      * - bench
        - tt before
        - tt after
        - ss_hot before
        - ss_hot after
        - points before and after
      * - pump (33 runs at tt, 3 at ss_hot)
        - 3296
        - 2589
        - 289
        - 196
        - 10087 and 7915 a run
      * - vco
        - 590
        - 293
        - 522
        - 216
        - 196438 and 100397
      * - spur
        - 351
        - 311
        - 384
        - 260
        - 32.7 and 24.4 thousand in probe and lock run
      * - div8_states
        - 158
        - 58
        - 192
        - 62
        - 58112 and 13386

   The oscillator row gives the sweep of attempt 4, which is not in the bench. Run back to back by
   hand at tt and 0.6 V, the pump deck took 102 and 127 s before and 80 and 91 s after. On the 36
   runs at tt and ss_hot, and on 3 at ff_cold against the old deck run by hand, the static phase
   error moved by 0.11 ps at most (worst of the mismatch run 13.97 to 14.03 ps). The spur moved from
   -79.95 to -79.89 dBc at tt and from -78.22 to -78.28 dBc at ss_hot, and div8_states read the
   same join for every state.
