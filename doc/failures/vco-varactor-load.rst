vco: varactor load on vctrl too large
=====================================

Symptom
-------
With a 1 nH coil and a 2.5 mA tail, the first varactor (80 um a side) gave 222 MHz/V at
4.46 GHz and loaded vctrl with 0.49 pF (AC at the operating point). Scaled to 350 MHz/V at
4 GHz, the load would have been about 1.1 pF, above the 0.7 pF of C3.

Cause
-----
The tank swing smears the MOS C-V step, so the slope that reaches the tank is about the step
height divided by the swing, while vctrl sees the mean capacitance. Their ratio stays near 1 to
1.5 per volt for any coupling capacitor. For a given gain, the load on vctrl therefore grows
with the tank capacitance times the swing, which in the current-limited regime goes with the
tail current.

Fix
---
The coil was raised to 2 nH and the tail lowered to about 1 mA, which keeps the swing near
0.3 V single-ended. The load is now 0.42 to 0.46 pF (dq/dv while oscillating) at 350 to
375 MHz/V. The first figures came from scratch decks in the cell's run folder (``tb_s2.sp``,
``tb_cv.sp``), and the present ones from the oscillator bench at tt, ss_hot and ff_cold.
