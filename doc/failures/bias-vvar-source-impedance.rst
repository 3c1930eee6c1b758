Bias: vvar pulled by the varactor's rectified current
=====================================================

:Block: bias (vvar), seen in the whole loop
:Run: ``benches/loop.py`` at tt, first transistor loop (lock error 81 ps); a 200 ns oscillator run
   with the bias, oscillator, divide-by-2 and driver at tt

Symptom
   The first transistor loop settled its 200 ps step in about 60 ns, overshot to -140 ps and
   then crept back with a time constant of hundreds of nanoseconds, ending at 81 ps. In lock
   the oscillator ran 13 MHz above the frequency that the preset search had measured at the
   same control voltage.

Cause
   The varactor's source and drain are biased from vvar through 2.7 kOhm, and the large tank
   swing rectifies in the varactor, so a small DC current flows into vvar. vvar was 25 uA into
   an 8 kOhm rppd behind a 15 kOhm filter, and it rose by 18 mV over 200 ns, moving the
   oscillator by 7 MHz. The 16 ns preset search never saw that shift, so the filter was preset
   about 25 mV away from lock and C1 (79 pF) had to be recharged through the loop.

Fix
   vvar is now 250 uA into 810 Ohm with 10 pF of decoupling, so its DC source impedance is
   ten times lower. The series filter resistor carries the 250 uA, so it is 1.5 kOhm, and a
   30 pF capacitor ahead of it shunts the mirror's ripple current instead. In a 200 ns
   oscillator run the shift is 4 mV and settles in about 20 ns. With the bias cell's own
   benches at tt, vvar moves 13.6 mV per volt of 10 MHz ripple (12.9 before) and the slowest
   output settles 373 ns after the start (510 ns at ss_hot, 280 ns at ff_cold). The cell
   draws 584 uA instead of 362 uA. A filter on the mirror's gate, tried first, held the
   ripple but slowed the start-up to 1.1-1.8 us, so it was dropped.

   The preset search now counts cycles from 18 to 30 ns and refines its estimate once by a
   secant, because Kvco is curved between 0.5 and 0.7 V.
