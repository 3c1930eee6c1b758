Bring-up stand-in: oscillator kick averaged out
===============================================

:Block: behavioural oscillator stand-in (bring-up only)
:Run: ``benches/loop.py`` with every block as a stand-in, tt

Symptom
   The stand-in oscillator's amplitude stayed near 10 mV, the divider saw no edges, and the
   loop bench found no feedback edge after the divider's release.

Cause
   The start-up kick lasted 1 ns, four cycles of the 4 GHz quadrature integrators, so its
   effect cancelled. The amplitude control then grew the oscillation with a 10 ns time
   constant.

Fix
   A 20 ps kick and a tenfold faster amplitude control. The stand-in then settles within a few
   nanoseconds and the behavioural loop locked (12.5 ps lock error, count error 0).
