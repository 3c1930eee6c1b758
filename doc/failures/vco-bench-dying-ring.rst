vco bench: a dying ring counted as a band
=========================================

Symptom
-------
The oscillator bench counted 24 zero crossings from 12 ns and took any count as the band's
frequency. A band whose loop gain is 0.7 to 1 does not oscillate, but the start-up kick
(1 mA for 100 ps) leaves a ring at the tank frequency that decays with a time constant of
2Q / (w (1 - g)), about 8 ns at a loop gain of 0.9. At 12 to 20 ns that ring still crosses zero
cleanly, so the bench would have printed a frequency for a dead band and the range and overlap
rows would have passed. The count also started before vvar had settled, which takes about
20 ns after start-up.

A scratch copy of the bench shows it at tt on band 0 at vctrl 0.8 V, with extra diodes beside
the oscillator's ib mirror to starve the tail. At 0.30 mA of tail the ring falls from 12 to 6 mV
peak to peak over the old count, which still reads 3.581 GHz. At 0.38 mA the band oscillates
steadily at 3.577 GHz but with 0.17 V peak to peak, too little for div2 at ff_cold.

Cause
-----
The bench checked the timing of the crossings and never their size, and it counted early to
keep its run short.

Fix
---
Each band end now runs for 28.5 ns and is counted over 20 cycles from 22 ns. The bench prints
the differential swing (peak to peak) over the first and over the last two cycles of the count
beside each frequency (``swing_start_lo_K``, ``swing_end_lo_K`` and the same at the hi end).
``towlok.tuning`` stops the bench with the failing bands listed when a swing falls by more than
3 % over the count, or when it sits below twice the smallest input that div2 still divides at
that frequency. That input was taken from ``div2_sens.sp`` with finer amplitude steps at 3.5, 4.0
and 4.5 GHz at tt, ss_hot, ff_cold and ss_cold. The worst corner is ff_cold at every frequency,
where div2 divides at 80, 60 and 35 mV a side (0.32, 0.24 and 0.14 V differential peak to peak)
and fails 10 mV below. The floor is therefore 0.64 V at 3.5 GHz, 0.48 V at 4.0 GHz and 0.28 V
at 4.5 GHz, interpolated between and held flat outside.

Run
---
``tests/test_tuning.py`` holds a decaying band at either end and in a low and a high band, a
steady band below the floor at either end, the floor against frequency, and a growing band
that must pass. ``signoff sim signoff/towlok.toml vco`` at tt, ss_hot and ff_cold with the new
bench gives the figures below (schematic). The smallest swing is the smallest end of any band,
and the largest change is the largest fall from the start to the end of a count.

.. list-table::
   :header-rows: 1

   * - corner
     - lowest (GHz)
     - highest (GHz)
     - overlap (steps)
     - smallest swing (V pp)
     - largest fall over a count
     - run time
   * - tt
     - 3.613
     - 4.396
     - 1.30
     - 0.939 (band 0 at 0.8 V, floor 0.604)
     - 0.11 %
     - 7.7 min
   * - ss_hot
     - 3.526
     - 4.356
     - 1.15
     - 0.712 (band 0 at 0.8 V, floor 0.632)
     - 0.15 %
     - 8.4 min
   * - ff_cold
     - 3.693
     - 4.409
     - 1.30
     - 1.098 (band 1 at 0.8 V, floor 0.568)
     - 0.10 %
     - 8.1 min

The run times are wall times on a shared machine, where the old bench took 4.8 min at tt. With the same starved tail, the new bench reads the 0.30 mA
case as 0.003 to 0.002 V over its count and the 0.38 mA case as 0.173 V, and
``towlok.tuning`` fails both.
