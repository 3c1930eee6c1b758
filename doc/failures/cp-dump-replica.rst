Lone up switch doubles the DC up current
========================================

Block
  ``cp``, current steering into the replica node.

Symptom
  With ``up`` held high and ``dn`` held low, the DC current into vcp was 2 times the
  down current (about 640 uA at code 8).

Cause
  The output sources never switch off. When a switch is off, its current is steered
  into the replica node ``rep``, which the amplifier holds at vcp. With only ``up`` on,
  the dumped down current pulls on ``rep`` and the amplifier answers by raising the
  shared up gate drive until the replica and the output up sources supply it. In lock
  this does not happen, because both switches change together and a pulse of a few
  tens of ps moves ``rep`` by a few mV only.

Fix
  No change to the cell. The DC bench takes the up current with both switches on
  (up = net + down) and a lone switch only for the down current. You should expect
  the up current to rise towards 2 times Icp in up pulses longer than a few ns, far from
  lock. The pump bench measures charge per cycle, which includes this effect.

Run
  ``benches/cp_icp.sp`` at tt, first cut of the DC loop.
