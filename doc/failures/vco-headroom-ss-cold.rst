vco: tail out of headroom at ss, 1.14 V, -40 C
==============================================

Symptom
-------
At the ss crossing at -40 C and 1.14 V, band 0 at vctrl 0.8 V oscillated with only 70 mV of
single-ended swing, and the supply current fell from 1 mA to 0.44 mA.

Cause
-----
With 60 um NMOS and 90 um PMOS in the core, the two gate-source voltages added up to 1.1 V,
so the tail node sat at 1.09 V and the tail PMOS was deep in triode.

Fix
---
The core devices were widened to 100 um (NMOS) and 150 um (PMOS), and the fixed tank
capacitor was reduced to keep the band centres. The tail node now sits near 0.97 V at that
crossing, and the weakest swing is 0.19 V (band 0, vctrl 0.75 V). The run was the fine
vctrl sweep ``mono_gen.sh ss_cold 0`` in the cell's run folder.
