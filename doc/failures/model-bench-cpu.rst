Model bench: wall time held by its CPU
======================================

:Block: model bench (``benches/model.py``), ``towlok/oscillator.py``, ``towlok/pump.py``, ``towlok/paths.py`` (design review E7)
:Run: ``signoff sim signoff/towlok.toml model`` at tt, ss_hot and ff_cold (extracted pump, other cells schematic), one bench at a time, and hand runs of single decks at tt

Symptom
   The model bench took 4.7 minutes alone at tt with 12.5 minutes of ngspice CPU in 45 runs
   (run of 2026-12-21 at 12:05), against about 2.8 and 10 minutes aimed at, so the three corners
   side by side could not meet 5 minutes. The oscillator's chain (band table, curve, kick run and
   noise runs, 118, 66, 54 and 5 s of CPU) set 4.1 minutes by itself.

Cause
   With at most three ngspice runs at once the bench cannot end sooner than a third of its CPU,
   and it ends within a few seconds of that bound. Most of the CPU goes to transients whose
   length the figures need. The oscillator's runs are held to 5 ps steps, 50 a cycle, and every
   time point takes about three Newton iterations whatever the tolerances. The cold start's runs
   carry the extracted pump, which makes an iteration almost three times dearer. The cold start
   and the oscillator's runs take three quarters of the bench's CPU.

Fix
   - The band table runs as two transients side by side, each from its own first dwell. The cut
     falls ahead of band 4, so band 12 is still read 12 ns after the bank's largest capacitor
     switches (attempt 2). Its longest run is 122 ns instead of 206 ns, for 16 ns more in all.
   - The two noise runs of the phase noise follow the kick run at once.
   - The pump lines fb up with the detector's reference replica in one run of the detector alone,
     at the nominal rail and 30 mV either side (three 7 ns transients). Its on-time run and its two
     rail runs then go beside its current and noise runs, each one 12.1 ns transient. Before,
     each of the three ran its own 7 ns alignment with the pumps on the detector.
   - The fb path's delay runs end at 4.5 ns instead of 6.5 ns, 1.2 ns after its last timed edge,
     and no path noise deck runs an operating point ahead of the noise analysis, which finds its
     own. Both cut the fb path's runs by about a third (hand runs at tt).
   - The pump's runs take free slots ahead of the paths' runs, so that short runs fill the end.

Attempts
   1. The oscillator's runs at the lock with a first dwell of 16 ns instead of 26 ns, to save
      40 ns of start-up over four runs. At tt (hand runs, band 9, vctrl 0.604 V) the varactor
      load read 412.6 instead of 422.7 fF, the vdd pushing +21.4 instead of -2.91 MHz/V, the tail
      sensitivity -4.5 instead of -33.5 MHz/mA and Gamma_dc 0.0142 instead of 0.0264. Their small
      steps read the oscillator's start-up drift (as in the failure note on the tail noise), so
      each run keeps its own 26 ns start and none is merged into another.
   2. The band table as two halves of eight bands. Band 12 then started its run and read 1.7 MHz
      higher at tt and 2.3 MHz at ss_hot, and the search at ss_hot ended with a residual of 0
      instead of -1. With the cut ahead of band 4 the later bands moved by 0.7 MHz at most (1.0 MHz
      with the cut ahead of band 15), and the band, residual and code stayed the same at the three
      corners (hand runs of the second half, searched with the rest of each corner's table).
   3. The pump's 32 operating points as two dc sweeps of a code source, each point starting from
      the last: the same currents to six digits, but 26 s of CPU instead of 18 to 21 s. Limiting
      gmin stepping to 1 or 10 steps gave the same currents in the same or more time.
   4. A two-pass trip search in the path noise decks (16 mV steps, then the 2 mV grid around the
      crossing): the same trip, but 16644 Newton iterations instead of 9762, because each dc
      sweep starts from an operating point of its own.
   5. 10 ps steps in the pump's cycle runs: the on-time moved by 0.14 %, but the offset per volt
      by 3.4 %, so the steps stay at 5 ps.
   6. Looser Newton tolerances on a 40 ns piece of the band table (reltol 2e-3, or vntol 1e-5
      with abstol 1e-10): 1 to 2 % fewer iterations and no CPU saved.

Result
   Every printed figure of the bench is the same to its printed digits at tt, ss_hot and ff_cold,
   except those that follow the pump's offset per volt, which moved by 0.03 % at tt and ss_hot
   (the alignment read 1 fs apart at the high rail without the pump), and the fb path's jitter,
   which moved by 0.001 %. dj_pp_ps moved from 1.67427 to 1.67409 ps at tt and from 2.17325 to
   2.17342 ps at ss_hot. The second run's bands of the band table moved by 0.7 MHz at most (band 4
   at ff_cold), and the band, residual and pump code stayed 9, 0, 9 at tt, 10, -1, 6 at ss_hot and
   8, 0, 8 at ff_cold. The figures before are those of the run of 12:05 at tt and of the CI run of
   10:22 at ss_hot and ff_cold.

   The machine's speed changed by up to 40 % over the afternoon, and a fixed 40 ns piece of the
   band table took 14 to 26 s of CPU. The bench before and after was therefore run back to back at
   tt, twice and in both orders (``signoff sim``, the bench before from the committed tree in a
   copy):

   .. list-table::
      :header-rows: 1

      * - pair (2026-12-21)
        - wall before (min)
        - wall after (min)
        - CPU before (min)
        - CPU after (min)
      * - from 13:29, before first
        - 3.56
        - 2.67
        - 10.15
        - 7.67
      * - from 13:39, after first
        - 3.16
        - 2.72
        - 8.66
        - 7.83

   Scaled by the CPU of the runs whose decks did not change, the CPU fell by 1 and 6 % and the
   wall time by 2 and 10 % in the two pairs. The run of 13:07 at tt, on a machine about 10 %
   slower than at 12:05, took 4.54 minutes and 13.1 minutes of CPU, which is about 4.1 and 12.0
   at the speed of 12:05. The 2.8 and 10 minutes are therefore not met by these changes. At that
   speed the cold start and the oscillator's runs alone take 9 minutes of CPU, 3 minutes of wall
   time with three runs at once, and shorter runs at the lock moved their figures (attempt 1).
