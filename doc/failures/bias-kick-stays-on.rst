Bias start-up kick stays on
===========================

:Block: bias
:Run: Operating point of the first core deck at tt, ss_hot and ff_cold (``v(xc.s)``), then ``benches/bias_dc.sp`` (``v(xdut.kick)``).

Symptom
   In the first operating point the start-up node ``kick`` sat at 0.50 V (tt) to 0.62 V
   (ff_cold) with the reference running, so the kick transistor still conducted into ``sense``
   and moved every output current.

Cause
   The pull-up MN6 (0.3/10 um, with up to 1.2 V of gate drive) sourced more current than the
   sense transistor MN5 (2/1 um) could sink at the weak-inversion gate voltage of ``sense``
   (0.26 V).

Fix
   MN5 was widened to 8 um and MN6 lengthened to 20 um. ``kick`` now sits at 17-43 mV at the
   three corners, so the kick is off in operation.
