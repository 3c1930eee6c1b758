Pump dummies kept as devices by LVS
===================================

Block
  ``cp`` layout, dummy fingers at the ends of the mirrors, cascodes, code bank and input pairs.

Symptom
  LVS found 39 nmos and 35 pmos devices in the layout against 33 and 28 in the schematic,
  after merging parallel ones. The extra classes were the dummies, for example ``vss nd vss``
  at the ends of the down mirror and ``dno ibo dno`` at the ends of the output cascode.

Cause
  Each dummy shared its outer column with the real device, but its gate was on the segment's
  common gate bar (or on a rail in the input pairs). LVS only drops a device whose drain,
  gate and source are one net, so these dummies stayed in as devices of their own, and the
  ones on ``nd`` or ``ibo`` loaded those nodes with a live gate.

Fix
  Matched segments no longer use the generator's common gate bar. Every finger's gate goes to
  its own track, and each dummy's gate is tied to the column it shares, so the dummy is off and
  LVS drops it. LVS matched on the next run.

Run
  ``signoff run signoff/cp.toml --only drc,lvs`` on the first complete layout.
