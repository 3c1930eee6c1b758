Bias line sensitivity from drain-induced barrier lowering
=========================================================

:Block: bias
:Run: ``benches/bias_line.sp`` at tt, ss_hot and ff_cold.

Symptom
   Every output current rose by 20.6 %/V of supply at tt (27.0 %/V at ss_hot), and vvar by 48
   mV/V at tt.

Cause
   The PTAT transistor MN3 works in weak inversion with only about 70 mV across R1. Its drain
   was on ``pgate``, which follows the supply, and drain-induced barrier lowering shifted its
   threshold by tens of millivolts per volt. That shift adds straight to the voltage across R1.

Fix
   The cascode MN7 (gate on ``drive``) holds the drain of MN3 near 0.25 V whatever the supply
   does. The line sensitivity fell to 7.4 %/V at tt, which is mostly the output transistors'
   own output conductance. R1 was shortened from 13 um to 10.3 um to restore the zero
   temperature coefficient, because the cascode also removed the part of the PTAT current that
   came from the drain voltage.
