No operating point at ss_cold in the pump bench
===============================================

Block
  ``bias``, in ``benches/pump.sp``.

Symptom
  At ss_cold (ss, -40 C, 1.14 V, worst-case passives) and vctrl 0.6 V, ngspice finds no
  operating point: gmin and source stepping fail, the transient start fails with ``Timestep too
  small`` at node ``xbias.pgate``, and the bench gives no static phase error. The same bench
  converges at vctrl 0.4 and 0.8 V, and ``bias_dc`` converges at ss_cold.

Cause
  Not found yet. The beta multiplier has two stable points, and the start-up leg must lead the
  solver to the right one.

Fix
  Open. In the second crossing pass (cp of 14:21, ``benches/pump.sp`` as of 15:00) the bench
  found no operating point at vctrl 0.4 and 0.6 V, and the log names node ``ref`` instead.
  With the longer down mirror and the shortened pump bench, the bench finds its operating point
  at every vctrl (16.0, 21.8 and 13.7 ps at 0.4, 0.6 and 0.8 V), while the old pump still fails at
  0.6 V on the new deck. The solver converges differently; the cause is not mended.

Run
  ``make crossings``, first pass on 2026-12-20 from 12:45, in
  ``build/crossings/signoff/spec/pump/ss_cold_vctrl_0.6/run.log``.
