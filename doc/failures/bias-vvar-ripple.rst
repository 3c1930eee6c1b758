Bias vvar carries supply ripple at 10 MHz
=========================================

:Block: bias
:Run: ``benches/bias_line.sp`` and ``benches/bias_start.sp`` at tt and ss_hot, with the variants in a scratch copy of the netlist.

Symptom
   With one 3.7 pF capacitor on vvar, a 10 MHz ripple on vdd reached vvar at 31-33 mV/V (tt),
   against 15 mV/V at DC. At a Kvco of about 350 MHz/V this is about 11 MHz/V of oscillator
   pushing, half of the pushing budget.

Cause
   Above about 1 MHz the gate line ``pgate`` no longer tracks vdd. Its capacitance to ground
   (output drain overlaps, core drains, wiring) against its capacitance and diode conductance
   to vdd leaves 3 % of the ripple on every mirror's gate-source voltage, so every output
   current moves by about 34 %/V. Doubling the diode current, a 4 pF capacitor from ``pgate``
   to vdd and capacitors on ``drive`` or ``sense`` each changed this by a third at most, and
   the capacitor on ``pgate`` slowed the start-up by up to 250 ns.

Fix
   The vvar mirror MP8 now feeds a node ``filter`` with 2.4 pF (C1), then 15 kOhm (R6) into
   vvar with 3 pF (C2). R6 carries the DC current, so vvar is still set by R3 alone. vvar now
   moves by 12.9 mV/V at tt (10.1 at ss_hot, 15.7 at ff_cold) for a 10 MHz ripple. The cost is
   a slower vvar at start-up (467 ns to 2 % at ss_hot) and a linear vvar range up to about
   0.5 V (R6 drops 0.375 V, which the mirror must keep above its saturation voltage). The
   output currents still move by 34 %/V at 10 MHz.

Later change
   The loop later showed vvar drifting under the varactor's rectified current, and the
   filter was rebuilt: 250 uA into 810 Ohm, 1.5 kOhm in series with a 30 pF shunt ahead of it,
   and 10 pF on vvar. See the note on vvar's source impedance.
