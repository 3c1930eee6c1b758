Both switches of a pair off at the crossing
===========================================

Block
  ``cp``, steering switches at the cascode drains, first rework.

Symptom
  With the dumped currents moved from ``rep`` to a dump node held at vcp by a
  complementary unity-gain buffer, the pump bench still gave 25.8 to 29.3 ps of static
  phase error at tt and a charge slope of 380 to 475 uA.

Cause
  The switches sat between the cascode drain and vcp (or the dump node), so their sources
  were at vcp minus 0.14 V (down side) or vcp plus 0.14 V (up side). The detector's
  complementary outputs cross near 0.6 V, where both switches of a pair had less than a
  threshold of drive. The 300 uA source then discharged the shared node by up to 0.16 V
  (``dno`` fell from 0.46 V to 0.30 V) and vcp refilled it when the output switch came
  on, a sink spike of 546 uA. The refill depends on vcp and on the edge rate of each
  output, and the 16 um up switches slowed the detector's ``dn`` edges by tens of ps.

Fix
  The switches were moved below the cascodes, to the mirror drains (see
  ``cp-dump-replica.rst``), where their sources sit within 0.15 V of the rail.

Run
  ``signoff sim signoff/towlok.toml pump --corner tt``, waveforms of ``xcp.dno`` and
  ``i(vvcp)`` from a copy of the bench at zero offset.
