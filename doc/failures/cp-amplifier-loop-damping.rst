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
   Open. Rz alone trades ff_cold against ss_hot: at 5 um long ff_cold reads 56.0 degrees at 0.4 V
   and ss_hot 17.5 at 0.6 V, and at 20 um ss_hot reads 56.6 and ff_cold 11.9. No tried pair of Rz
   and XCG met 45 degrees at both points. The pump's up stack is being widened for the slow
   corners (design review E3 and E4), which moves the amplifier's load, so the compensation is
   set again on that pump with this bench.
