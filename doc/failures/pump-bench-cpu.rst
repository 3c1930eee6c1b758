Pump bench: CPU at five corners
===============================

:Block: pump bench (``benches/pump.sp``), extracted pump
:Run: ``signoff sim signoff/towlok.toml pump --corner tt -j 1`` on the deck before (through a configuration under ``build/hand/`` naming a copy of it, ``build/sim_base_full_tt``) and after (``build/sim_final_full_tt``), 2026-12-22 from 00:03, one ngspice run at a time on a machine shared with other runs (load 6 to 8 on 8 cores), hand runs of the tt deck at 0.6 V, and the deck tests on the stand-ins

Symptom
   With five corners the pump bench runs 15 nominal decks, the 30 of the mismatch run and 15
   more for the amplifier_swap fault. In the CI run of 2026-12-21 from 20:47 its 39 runs summed
   67.6 run-minutes, the most after the loop bench.

Cause
   A run at tt and 0.6 V took 27 s of CPU: three operating points of 0.58 s each (0.21 s of each
   in the ten gmin steps that fail before source stepping), the 5.5 ns run that places fb (1265
   points at a 5 ps step limit, 3.5 s) and two 19.2 ns runs of 10 s each (3325 points). In the
   long runs 73 % of the steps sit at the 7 ps limit, because div8's 2 GHz clock keeps the circuit
   busy between the pump's pulses, so the step limit sets the time.

Fix
   The run that places fb has a 7 ps step limit instead of 5 ps (961 points instead of 1265), and
   the long runs stop 0.1 ns after the fourth cycle's window instead of 0.2 ns. The long runs keep
   their 7 ps limit (attempt 4).

Attempts
   1. Moving the reference with ``alter`` of its pulse instead of ``alterparam`` and ``reset``
      gave the same figure to the last digit and no CPU that the machine's spread could show.
   2. Stopping the first run at 4.8 ns instead of 5.5 ns. On the transistors fb first rises at
      4.20 ns (tt), 4.23 ns (ss_cold) and 4.19 ns (ff_hot), but the stand-in divider of the deck
      tests counts four clock edges after its reset and rises near 5.2 ns, so the run keeps 5.5 ns.
   3. No gmin stepping saves 0.21 s an operating point and gives the same operating point within
      1 nV, but the stand-ins need gmin stepping (failure note on the short benches' CPU,
      attempt 1).
   4. An 8 ps limit in the long runs takes 2919 to 2951 points instead of 3325. On the 33 runs at
      tt it moved the figure by 0.063 ps at most (worst of the mismatch run 12.347 to 12.410 ps)
      and took 26.2 s a run against 28.6. On the stand-ins, though, whose bridges move an edge by
      up to one step, a known leak of 1.5 uA read 24.2 and 16.4 ps against 20 (20.9 and 19.8 at
      7 ps), so the deck tests failed and the limit stays at 7 ps. Limits of 9 and 10 ps (2640 and
      2476 points) moved the zero at tt and 0.6 V by 0.04 and 0.05 ps.

Result
   In the sign-off run of 2026-12-22 from 01:06 (``signoff run signoff/towlok.toml``, commit
   9831d39, 8 cores) the pump bench's 45 runs at five corners summed 23.8 run-minutes, none
   longer than 0.9 minutes, and the amplifier_swap fault's 15 runs took 3.9 minutes. The figures
   stand where they stood: 1.777 ps at tt and 0.6 V against 1.778 ps in the fourth cycle of the
   runs of the note on the pump bench's start, and 12.345 ps for the worst of the mismatch run
   against 12.347 ps. The 30 runs of the mismatch run each place fb for their own draw, so none
   of them was dropped.
