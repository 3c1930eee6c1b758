vco: slow drift of the varactor bias
====================================

Symptom
-------
With 50 kOhm rppd bias resistors, the frequency kept rising for more than 140 ns after
start-up (4.462 to 4.475 GHz), and the varactor's source and drain node sat 90 mV below vvar.
A 12 ns run could not give the settled frequency.

Cause
-----
When the oscillation builds up, the tank's common mode drops and the varactor's nonlinear
charge shifts the coupled node. Its mean only returns to vvar through the bias resistor, with
a time constant of about 120 ns. The same node also follows a vctrl step through the varactor,
which put a pole-zero pair near 1.4 MHz, inside the loop bandwidth.

Fix
---
The bias resistors are 2.7 kOhm (0.5 um by 5 um), so the node settles in about 3 ns and the
pair sits above the loop bandwidth. The tank Q loses a few percent. The testbench gives each
run 12 ns before it counts cycles, and the frequency moved less than 0.7 MHz after that in a
36 ns run (``settle.sp`` in the cell's run folder, tt).
