Pump amplifier: phase margin below 45 degrees at ff_cold
========================================================

:Block: ``cp`` (error amplifier, compensation XCC, XRZ and XCG)
:Run: ``signoff sim signoff/towlok.toml cp_loopgain`` on the extracted pump, 2026-12-21 from 15:09, and hand decks in ``build/h_loopgain/hand`` and ``build/h_loopgain/sweep``

Symptom
   The loop-gain bench reads these phase margins (degrees) at vctrl 0.4, 0.6 and 0.8 V:

   .. list-table::
      :header-rows: 1

      * - corner
        - 0.4 V
        - 0.6 V
        - 0.8 V
      * - tt
        - 43.5
        - 45.1
        - 56.4
      * - ss_hot
        - 60.5
        - 44.4
        - 50.7
      * - ff_cold
        - 32.2
        - 33.5
        - 35.1
      * - ss_cold
        - 65.8
        - 54.2
        - 44.0
      * - ff_hot
        - 57.8
        - 58.4
        - 68.1

   The ss_cold and ff_hot figures come from a copy of the configuration with those two corners
   added. A 2 uA step into rep rings at 117 MHz with a damping of 0.36 at tt and 0.4 V, and at
   188 MHz with 0.29 at ff_cold and 0.4 V.

Cause
   The margins in the failure note on the replica's wander at ss_hot (62, 72 and 51 degrees on the
   extraction) came from breaks in one wire, at the amplifier's inputs or at its output. XCC and
   XRZ couple vpg and rep both ways, and such a break puts that path on one side of it, so at the
   fast corners it read 20 to 45 degrees above the damping of the closed loop's step. The bench
   forms the return ratio of the two-node loop from four transfer impedances, which counts the
   path in the loop. Against the step's damping at six points it reads at most 5 degrees too much
   margin and up to 22 too little at the slow corners.

Fix
   Rz alone trades ff_cold against ss_hot: at 5 um long ff_cold read 56.0 degrees at 0.4 V and
   ss_hot 17.5 at 0.6 V, and at 20 um ss_hot read 56.6 and ff_cold 11.9. No tried pair of Rz and
   XCG met 45 degrees at both points, so the amplifier's own speed is changed as well.

   The tails of both input pairs are cut to a quarter, ``XCC`` grows and ``XRZ`` is shortened.
   ``XCG`` stays at 20 x 20 um, and the output stacks are unchanged.

   .. list-table::
      :header-rows: 1

      * - device
        - before
        - after
      * - ``MNTAIL`` (1/0.5 um)
        - m=8, 24.8 uA
        - m=2, 6.5 uA
      * - ``MPTAIL`` (1/0.5 um)
        - m=16, 19.8 uA
        - m=4, 5.2 uA
      * - ``XCC`` (cmim)
        - 34 x 34 um
        - 50 x 50 um
      * - ``XRZ`` (rppd, 0.5 um wide)
        - 10 um, 5.2 kOhm
        - 7 um, 3.7 kOhm

   The currents are those at tt and vcp 0.6 V. The lower transconductance of the pairs takes the
   crossing at ff_cold and 0.4 V from 183 to 129 MHz on the schematic. The shorter RZ raises
   ff_cold and lowers the slow corners, as in the trade above, and the larger CC gives the slow
   corners back their margin where ``MPREP`` runs in triode.

   The search ran on hand copies of the bench's decks at the five corners, with the extraction's
   wiring on ``vpg``, ``rep`` and ``ccz`` (122, 76 and 22 fF) added as fixed capacitors. Before
   the change those copies read up to 1.9 degrees more than the extracted pump at ff_cold and
   up to 7.5 less at the other corners. They showed that:

   * CC alone barely moves ff_cold (39.0 to 40.0 degrees at 0.4 V from 34 to 60 um on the
     schematic), while it lifts ss_hot and ss_cold.
   * A capacitor on ``rep`` costs margin at every corner (10 x 10 um takes ff_cold to 32.0).
   * Removing ``XCG`` gains 0.8 to 8.8 degrees, and it stays for the switch edges.
   * With the new CC and RZ, the nmos tail sets ss_cold at 0.8 V. With only ``MPTAIL`` cut to a
     quarter, ss_cold reads 35.0 degrees there, and with ``MNTAIL`` at a half, three eighths and
     a quarter, 45.2, 49.6 and 55.8.

   The bench now reads these phase margins (degrees) on the schematic and on the extracted pump,
   at vctrl 0.4, 0.6 and 0.8 V:

   .. list-table::
      :header-rows: 1

      * - corner
        - schematic before
        - schematic after
        - extracted after
      * - tt
        - 46.2, 46.3, 53.4
        - 79.1, 85.6, 93.6
        - 83.8, 89.5, 92.2
      * - ss_hot
        - 58.6, 42.4, 54.4
        - 71.7, 57.0, 64.4
        - 70.8, 56.6, 62.1
      * - ff_cold
        - 39.0, 39.6, 40.3
        - 59.9, 61.4, 65.3
        - 63.3, 64.8, 69.4
      * - ss_cold
        - 60.6, 51.4, 43.4
        - 81.3, 62.8, 56.3
        - 79.6, 61.7, 56.2
      * - ff_hot
        - 60.8, 59.9, 68.4
        - 93.9, 90.6, 85.8
        - 94.4, 90.6, 85.4

   The least gain margin is at ss_hot and 0.8 V, where the loop has 15 to 16 dB of DC gain. It
   reads 7.6 dB on the schematic (9.1 before) and 8.0 dB on the extraction. On the extraction
   the unity-gain frequency is 4.6 MHz at the least (ss_hot, 0.8 V) and 118 MHz at the most
   (ff_cold, 0.4 V).

   The cut tails cost output swing at ss_hot and 0.8 V, where ``vpg`` must go down to 0.445 V.
   With less current the source of ``MNINN`` rises from 0.351 to 0.411 V, so it keeps 34 mV
   from drain to source instead of 84 mV, and ``rep`` stands 34 mV below vcp instead of 8 mV
   (operating point of the loop-gain bench on the schematic). The pump's figures on the
   schematic, before and after the change, are the worst of the three control voltages:

   .. list-table::
      :header-rows: 1

      * - figure
        - tt
        - ss_hot
        - ff_cold
      * - static phase error, pump bench (ps)
        - 1.32, 1.09
        - 4.41, 6.16
        - 3.06, 2.99
      * - current mismatch, pump_match (%)
        - 0.18, 0.08
        - 0.32, 1.27
        - 0.15, 0.12
      * - ``vctrl_wander_uvpp``, spur bench (uV pp)
        - 173.4, 182.2
        - 21.8, 23.8
        - 9.3, 11.7
      * - reference spur (dBc)
        - -72.35, -72.35
        - -70.09, -70.08
        - -73.22, -73.20

   On the extracted pump, before (the extraction of the old layout) and after:

   .. list-table::
      :header-rows: 1

      * - figure
        - tt
        - ss_hot
        - ff_cold
      * - static phase error, pump bench (ps)
        - 3.71, 3.74
        - 7.33, 8.84
        - 2.68, 2.78
      * - current mismatch, pump_match (%)
        - 0.16, 0.07
        - 0.32, 1.15
        - 0.14, 0.12

   All stay inside their rows (20 ps, 2 %, 620 uV pp, -42 dBc). The largest static phase error
   and mismatch are those of ss_hot and 0.8 V. The pump alone on the new layout (``signoff run signoff/cp.toml``,
   SIGNOFF PASS) reads at most 5.33, 6.49 and 3.26 ps at tt, ss_hot and ff_cold.

   Runs, all on 2026-12-21: ``signoff sim signoff/towlok.toml cp_loopgain`` with
   ``--schematic`` from 18:33 (before) and 18:42 (after), and on the extraction of 18:42 from
   19:00, with a copy of the configuration that adds ss_cold and ff_hot_low from the crossing
   corners. The pump, pump_match and spur benches ran with ``--schematic`` (pump with
   ``--samples 0``) from 18:37 on a copy of the netlists taken before the change and from 18:42
   after it, and pump and pump_match on the extraction from 19:00 (after) and 19:12 (before, a
   copy of the configuration that names the old extraction). The search ran from 18:33 to
   18:56.
