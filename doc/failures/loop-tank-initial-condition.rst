Loop bench: tank started by an initial condition
================================================

:Block: loop bench (oscillator start)
:Run: ``benches/loop.py`` preset search at tt with the behavioural stand-ins

Symptom
   The operating point failed with a singular matrix at the coil's branch, and the oscillator
   never ran.

Cause
   The bench set ``.ic`` voltages of 0.7 V and 0.4 V on the two tank nodes. The coil is a
   short at DC, so the operating point had to force 0.3 V across a few ohms.

Fix
   The tank starts from its balanced operating point and a 1 mA, 100 ps current pulse into
   one tank node kicks it. ngspice devices are silent in transient, so a balanced oscillator
   needs that kick to start at all.
