Oscillator gain halved at ff, 125 C and 1.14 V
==============================================

Block
  ``vco``.

Symptom
  At the ff_hot_low crossing (ff, 125 C, 1.14 V, best-case passives) the vco bench gives Kvco
  -161 MHz/V at vctrl 0.6 V (band 8), and each band spans only 64 to 88 MHz over 0.4 to 0.8 V,
  against about 140 MHz at the CI corners. The range and overlap rows are still met (overlap
  0.63 steps). The pump trim reaches 1.44 times the nominal current, so Icp Kvco R1 stays about
  34 % low and the bandwidth would miss the specification's lower limit there.

Cause
  Not found yet. The varactor's C-V step, centred at vctrl 0.6 V by the bias vvar (0.18 V at
  this crossing against 0.20 V at tt), appears to have moved or flattened.

Fix
  Open. The second crossing pass (vco of 14:48) gives -154 MHz/V.

Run
  ``make crossings``, first pass on 2026-12-20 from 12:45, in
  ``build/crossings/signoff/spec/vco/ff_hot_low/run.log``.
