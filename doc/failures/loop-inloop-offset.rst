Loop bench: transistor run faster than the model from its first cycle
=====================================================================

:Block: loop bench (transistor run of the two-run loop, and its model)
:Run: ``signoff sim signoff/towlok.toml loop`` at tt, ss_hot and ff_cold (extracted pump, other cells schematic), and the hand decks listed below at tt

Symptom
   After the fix in the failure note on the transistor run's drift, the transistor run still ran
   ahead of the model from its first cycle, as if its oscillator were about 1 MHz fast. The model's
   gap to the run was 14.0, 13.1 and 11.2 % of the 60 ps step at tt, ss_hot and ff_cold, and the
   pump removed 1.06, 1.02 and 1.08 of the model's part of the step. Counted cycle by cycle at tt,
   the transistor oscillator ran 0.3 MHz above the fitted curve at its own vctrl after the release
   and 1.0 MHz above it by the end of the run, against the 0.58 MHz that the probe's count had
   taken out.

Cause
   Three things at the start of the run, none of them in the loop's own response:

   1. The transistor oscillator keeps speeding up for hundreds of nanoseconds after it starts,
      because its tail gate (20 pF), vvar and the bias cell's 30 pF filter node behind vvar take up
      the tank's rectified current with time constants near 75 ns. The curve's points are counted
      18 to 30 ns after the start and the probe 26 to 40 ns after it. From the probe's count to the
      end of the run the oscillator gained another 0.6 MHz at tt (0.4 MHz at ss_hot), which the
      model did not have.
   2. The run started from the settling run's final filter voltages, where vcp stood 0.57 mV above
      C1's node because the R1-C1 tail was still feeding C1 after 1 us. With the pump idle for the
      40 ns before the release, vcp fell to C1's level, so the run started 0.6 mV low on vctrl
      (0.2 MHz fast) from a state that the model does not start from.
   3. While the detector is held in reset, the output cascodes pull their source nodes (dno and
      upo) up to vcp. At tt the first pulses after the release lift upo from 0.50 to 0.85 V and pull
      dno from 0.48 to 0.36 V, and that costs the up side about 20 fC: the first cycle takes 68 ps
      worth of Icp more off vcp than its offset asks for. At ss_hot the two sides cancel to 0.1 fC.

   Neither div8's release nor the detector's load changes the oscillator, and the deck that
   counts the curve's points runs the same drift as the loop deck within 0.05 MHz.

   The runs that showed it, each a hand deck at tt on the CI netlists with the extracted pump:

   .. list-table::
      :header-rows: 1

      * - deck
        - what it showed
      * - the transistor run's deck, with vcp, the zero, vvar, the bias filter, the tail gate, up
          and dn saved
        - vcp fell from 0.47924 to 0.47837 V before the release, while the zero went from 0.47867
          to 0.47850 V.
          The oscillator minus the fitted curve at its own vctrl read 0.53 MHz just before the
          release and 0.98 MHz 15 reference cycles after it. The first cycle dropped vcp by
          13.6 mV against 8.6 mV for the second, at offsets of 60.6 and 58.3 ps.
      * - the probe's deck held open to 180 ns (pfd_en low, div8 in reset)
        - 4.00043 GHz over 32 to 42 ns and 4.00088 GHz over 162 to 172 ns, while vvar rose 0.4 mV,
          the bias filter node 1.0 mV and the tail gate 0.7 mV, with vctrl settled
      * - the same with div8 released at 40 ns
        - the same frequencies to 1 kHz
      * - the search's oscillator deck at the preset, run to 173 ns
        - its gap to the fitted curve rose from 0.51 to 0.95 MHz over the run, against 0.55 to
          1.00 MHz in the loop deck
      * - bias, detector and pump with vcp held at 0.478 V and fb 61 ps late, pfd_en rising at
          40 ns
        - -36.4 fC into vcp in the first cycle, -18.2 fC in the second and -16.9 fC from the third
          on. With fb 200 ps late the first cycle read -74.9 against -56.2 fC. With fb 424 ps
          early, a hold of 8 ns gave the charges of the 40 ns hold to 0.01 fC.
      * - the model on the data of the transistor run before the fix
        - with the start 0.92 mV low, the measured drift and 67 ps of extra first-cycle error,
          the model met the run within 3.3 % of its step, against 14.0 %. Each of the three alone
          left 10.4, 11.9 and 10.5 %.

Fix
   The transistor run starts with vcp, the zero and vctrl all at the voltage where the fitted
   curve runs at 4 GHz, moved by the control step that takes out the probe's gap, so no current
   flows in the filter (``towlok.fallback.lock_start``). Its offsets are taken against the
   settling run's lock offset moved to zero current in R1: the pump feeds (vcp - zero) / R1 into
   C1 at the end of the settling run, and that charge over Icp is the offset's share of it
   (``towlok.fallback.equilibrium_offset``, -1.80 ps against -3.38 ps at tt, where the spur
   bench's lock run, started with no current in the filter and settled for 400 ns, holds
   -1.60 ps). The run no longer needs the settling run, so the two run side by side.

   The model of each run gets the two disturbances that the transistor loop has and its block
   measurements do not, both measured at the corner by the bench:

   * the free-running oscillator's drift in each reference cycle of the transistor run, against
     its own count over the 14 ns before the release (the search's oscillator deck at the preset,
     run to the end of the transistor run), for the transistor run only
   * the pump's excess charge in each of the first two cycles after pfd_en rises, beyond what
     the cycle's offset asks for (bias, detector and pump with vcp held at the preset and fb 60 ps
     behind a nominal reference path), for both runs

   The bench prints the excess (``first_pulse_fc``), the drift at the end of the run
   (``oscillator_drift_mhz``) and, for the record, the model's gaps without the two
   disturbances (``model_error_settling_plain_pct``, ``model_error_transistor_plain_pct``).

Result
   The bench through ``signoff sim`` before (CI run of 2026-12-21 from 02:11 at ss_hot and ff_cold,
   and the same code at tt on today's netlists, which gave the CI figures to the last digit) and
   after the fix:

   .. list-table::
      :header-rows: 1

      * - figure
        - tt before
        - tt after
        - ss_hot before
        - ss_hot after
        - ff_cold before
        - ff_cold after
      * - model's gap to the transistor run (% of step)
        - 14.0
        - 4.2
        - 13.1
        - 9.8
        - 11.2
        - 4.7
      * - the same without the two disturbances (% of step)
        -
        - 13.5
        -
        - 13.2
        -
        - 11.3
      * - part of the step removed, against the model's
        - 1.06
        - 1.00
        - 1.02
        - 0.99
        - 1.08
        - 1.02
      * - model's gap to the settling run (% of step)
        - 2.0
        - 1.9
        - 4.4
        - 4.4
        - 2.7
        - 3.5
      * - first-pulse excess into vcp (fC)
        -
        - -21.5
        -
        - -0.1
        -
        - -6.3
      * - oscillator drift at the end of the run (MHz)
        -
        - 0.60
        -
        - 0.40
        -
        - 0.60

   What is left at ss_hot is common to both runs and does not scale with the step. The
   settling run runs ahead of the model by up to 9 ps of its 205 ps step near cycle 15, and the
   transistor run by 7 ps of its 72 ps step. With the transistor run's own in-loop oscillator
   put into the model cycle by cycle, the gap stays at 10.5 %, so it lies in the charge that
   reaches vctrl rather than in the oscillator. A model with R1 20 % higher, or with the
   transistor loop's lock offset 3 ps below the settling run's, fits the run within 3 to 5 %.
   Neither has been measured. The whole 1 us transistor loop at tt (``make loop-full``, run of
   2026-12-21 from 06:51) held its last 10 cycles 1.0 ps below the settling run's mean offset.
   At ff_cold the first-pulse charge moves the settling run's gap from 2.7 to 3.5 %.

   The transistor run's other figures did not move: count error 0, swing 576.3, 489.7 and
   590.4 mV, duty cycle 50.0 % and power 14.93 mW at tt. Its own lock error over the last 20
   cycles reads 14.2, 18.6 and 13.7 ps, most of it the undershoot of the step's correction.
