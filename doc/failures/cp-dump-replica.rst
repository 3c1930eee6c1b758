Switched-off currents steered into the replica node
===================================================

Block
  ``cp``, current steering and replica branch.

Symptom
  With ``up`` held high and ``dn`` held low the first cut gave about 640 uA into vcp at
  code 8, twice the down current. In the pump bench the charge slope was 515 to 545 uA
  per ps of offset instead of Icp, and the static phase error was 24 to 26 ps at tt against
  the 20 ps limit.

Cause
  Both dump switches ended on ``rep``, the middle node of the replica branch that the error
  amplifier holds at vcp. Whenever one switch was on alone, even for tens of ps, the other
  source's dumped current pushed on ``rep``. The amplifier then moved the shared up-mirror
  gate ``vpg``, and the up current stayed disturbed for nanoseconds. The first-cut note
  expected this only for long pulses far from lock, but the pump bench shows it in lock.

Fix
  ``rep`` now carries the replica branch only. The steering switches were moved below the
  cascodes: each mirror drain (``dnm``, ``upm``) is steered between an output cascode whose
  drain stays on vcp and an equal dump cascode that ends on the rail (the down dump on
  ``vdd``, the up dump on ``vss``). The switches then sit near the rails with about 1 V of
  gate drive at any vcp, and no node at vcp is ever shared, so the dump node and its
  buffer are not needed. A held-on switch in the down-side diode branch (``MNDNS``) keeps
  its drain at the output mirror's. A lone switch now gives the true up current (293.8 uA
  up, 293.4 uA down at code 8, vcp 0.6 V, tt).

Run
  ``signoff sim signoff/towlok.toml pump --corner tt`` with the first cut, then
  ``benches/cp_icp.sp`` at tt.
