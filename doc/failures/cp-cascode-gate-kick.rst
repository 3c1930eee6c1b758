Output cascodes kick the replica through their gate lines
=========================================================

Block
  ``cp``, cascode gate bias ``ib`` and ``pcas``.

Symptom
  After the steering switches were moved to the mirror drains, the pump bench gave +4.1 ps
  at vctrl 0.4 V and -9.3 ps at 0.8 V at tt. ``rep`` sat 64 mV above vcp at the start of
  the measured cycle and was still settling.

Cause
  With a switch off, its output or dump cascode stops conducting and the cascode source
  swings by about 0.2 V. Through the gate capacitance of these large cascodes the swing
  moved the shared gate lines ``ib`` and ``pcas`` by about 20 mV at each edge, which
  recover over several ns. The replica cascodes sit on the same lines, so the replica
  currents and ``rep`` moved with them and the error amplifier dragged ``vpg``.

Fix
  The output and dump cascodes take their gates from ``ibo`` and ``pcaso``, fed from
  ``ib`` and ``pcas`` through 96 um rppd resistors (about 50 kOhm) and held by 1.35 pF
  cmim capacitors, to ``vss`` and to ``vdd``. The replica and reference cascodes keep the
  unfiltered lines. No DC current flows in the resistors, so the gate voltages are equal.
  The static phase error at tt fell to 1.2 ps or less at the three vctrl values.

Run
  ``signoff sim signoff/towlok.toml pump --corner tt``, waveforms of ``ib_cp``,
  ``xcp.pcas`` and ``xcp.rep`` from a copy of the bench at zero offset.
