Bring-up stand-ins that starved or loaded the real cells
========================================================

:Block: behavioural stand-ins (bring-up only)
:Run: ``make bringup`` at tt, first attempt

Symptom
   With one block on transistors, every run failed first on a ``.param`` line of the
   stand-in oscillator. Once that was mended, div2 on transistors miscounted by 34 cycles
   and drove vctrl to 1.86 V, and cp on transistors stopped with a time step too small at
   vmid.

Cause
   ngspice read the ``.param`` inside the stand-in oscillator as subcircuit parameters once
   a second definition of the same cell was present. The loop bench also included every
   stand-in whenever one was asked for. The stand-in oscillator drove the tank through
   1 kOhm, and the real 2 nH coil, 50 Ohm at 4 GHz, left about 30 mV for the divider, below its
   50 mV sensitivity. The stand-in bias held vmid with an ideal source, and sank each
   reference current in its own resistor, which would have starved a real user.

Fix
   The stand-in oscillator has its constants inline and drives the tank through 10 Ohm.
   The loop bench writes only the named stand-ins into the run folder. The stand-in bias
   makes vmid and vvar with resistors, as the cell does, and each stand-in user sinks its own
   reference current. Every block then locked on its own among stand-ins.
