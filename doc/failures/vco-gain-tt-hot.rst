Oscillator gain low at tt and 125 C after a search there
=========================================================

Block
  ``vco``, with the pump trim.

Symptom
  At tt, 1.2 V and 125 C the varactor's steep region sits lower in vctrl than at 27 C. The
  calibrate bench's curves give band 10 a slope of -331 and -340 MHz/V over 0.4 to 0.6 V but
  only -217 MHz/V from 0.6 to 0.7 V, against about -345 MHz/V there at 27 C. A cold start at
  125 C searches band 10 (residual +1), which crosses 4.000 GHz at vctrl 0.683 V, and the trim
  table gives code 8. The model then puts the bandwidth at 4.62 MHz, below the specification's
  lower limit of 5.6 MHz. Cooled to -40 C in lock, the same loop reaches 5.60 MHz. The
  specification asks for the bandwidth at every corner, so the row misses at this one, which is
  not one of the five sign-off corners. Of those, ff_hot misses for the same cause (failure note
  on the oscillator's gain at ff, 125 C and 1.14 V); ss_hot keeps its steep region near 0.6 V.

Cause
  The same as the gain loss at ff, 125 C and 1.14 V: the bias vvar does not follow the
  varactor's threshold with temperature, so the C-V step moves. The trim table is built from tt
  at 27 C, ss_hot and ff_cold, and none of them has this curve.

Fix
  Open. A vvar that follows the varactor's threshold with temperature would keep the step near
  0.6 V. A higher code for this entry of the trim table also helps: in the model, with the same
  pump and filter, code 11 gives 5.68 MHz, code 12 6.05 MHz and code 15 7.12 MHz here. The same
  entry serves tt at 27 C, and whether one code meets the bandwidth at both temperatures was not
  checked.

Run
  ``signoff sim drift/drift.toml calibrate`` at tt_cold and tt_hot on 2026-12-20 (finished 18:54
  and 19:07), the runs that ``make drift DRIFT_BENCH=calibrate`` makes, then ``towlok.drift`` on
  their curves. The bandwidth is a model figure with the pump and filter of the committed
  calibration at tt (27 C: 291 uA at code 8, R1 4951 Ohm). The two calibrate runs give 296 and
  291 uA at code 8 and R1 of 4909 and 5045 Ohm.
