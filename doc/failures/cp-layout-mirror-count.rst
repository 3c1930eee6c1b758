Down mirror drawn with 52 output fingers
========================================

Block
  ``cp`` layout, the interdigitated down mirror (``MNOUT``, ``MNREP``, ``MNDN``).

Symptom
  The extraction had 166.4 um of ``MNOUT`` gate width on ``dnm`` where the schematic has
  153.6 um (48 fingers of 3.2 um).

Cause
  The half pattern of the mirror was written with one output column too many (13 instead of
  12), and each column holds two fingers in each of the two halves.

Fix
  The half pattern is ``OROOROOROOROOROORON``, 12 output, 6 replica and 1 diode columns.
  LVS then matched the mirror.

Run
  Magic extraction of ``build/layout/cp.mag`` compared device by device with
  ``build/netlist/cp.spice``, after ``signoff run signoff/cp.toml --only drc,lvs`` failed.
