Extracted pump too slow for the loop's benches
==============================================

Block
  ``cp`` extraction (``build/extracted/cp.spice``) in the benches of ``signoff/towlok.toml``.

Symptom
  With cp's layout key in ``signoff/towlok.toml`` the loop bench at tt had not finished its
  settling run after 25 minutes, against 14 to 17 minutes for the whole bench on the schematic.
  One pump bench point (tt, vctrl 0.6 V, nominal devices) took 319 s against about 85 s on the
  schematic (the average over the pump bench's 39 runs in the CI run of 2026-12-20 from 20:41).

Cause
  Magic writes one device for every finger. The pump's multipliers (48 output fingers, 48 dump
  cascodes and so on) became 508 transistors against 80 instances in the schematic, and ngspice
  evaluates each one.

Fix
  ``make extract`` runs ``signoff extract`` and ``towlok/extraction.py``, which joins the fingers
  that are equal in every terminal and parameter into one device with ``m`` (508 fingers into 105
  devices) and keeps every capacitor. ``signoff/towlok.toml`` names the result as cp's
  ``extracted`` netlist, which signoff matches against the schematic and against Magic's
  capacitance. The same pump bench point read 4.7044 ps on both netlists, with the same net
  charges, in 124 s. ``signoff/cp.toml`` judges the drawn pump on Magic's own netlist.

  A first version averaged the junction areas of fingers that differ only there (76 devices).
  It moved the pump's small-signal response by 0.3 % and the point above to 4.95 ps, because the
  junction model is not linear in area and perimeter, so fingers with other junctions stay apart.

Run
  ``signoff sim`` of the pump bench at tt, vctrl 0.6 V, ``--samples 0``, on both netlists, and an
  ac run of the pump alone on each (2026-12-21).
