Loop bench: the first-pulse run put fb on the wrong side at ss_cold
===================================================================

:Block: loop bench (the pump's first-pulse run, a start disturbance of the model)
:Run: ``signoff sim signoff/towlok.toml loop`` at ss_cold, tt and ff_hot on the extracted pump and the other cells' schematics

Symptom
   The first-pulse run measures the pump's excess charge in its first cycles after the
   detector's release, for the model of the transistor run, which starts with fb 60 ps late.
   Its fb stood 122 ps early at ss_cold, 92 ps late at tt and 164 ps late at ff_hot.

Cause
   The run placed fb a nominal 0.6 ns reference path plus the step behind the reference
   source's edge. The probe measures the replica's reference path at 0.80 ns at ss_cold, 0.58 ns
   at tt and 0.51 ns at ff_hot, so at ss_cold the detector gave up pulses where the transistor run
   gives down pulses.

Fix
   The run waits for the probe and places fb by the probe's measured reference path. fb then
   stood 78 ps late at ss_cold. The excess charge moved from 12.4 to 14.7 fC there and the gap to
   the model over the transistor run's window from 7.21 to 7.42 ps, so the old placement had
   not hidden a fault.
