ngspice runs: a printed figure split by a note
==============================================

Symptom
-------
The calibrate bench stopped at ss_hot with "the deck printed no up_14" while the trim table was
made again after the pump's down mirror was lengthened (``make trim`` of 2026-12-20, 20:08). The
run's log held ``up_14 = 0.0003Note: Starting dynamic gmin stepping``, and the rest of the number
came six lines later.

Cause
-----
``towlok.spice.launch`` sent ngspice's stderr into the same file as its stdout. The figures on
stdout are buffered and the notes on stderr are not, so the operating point after the echo, which
needed gmin stepping with the new mirror, wrote its notes into the middle of the figure's line.

Fix
---
``launch`` writes stderr into a file of its own (``NAME.err``) and reads it after the log, so the
error search still sees both. The pump's current deck also keeps its figures in variables and
echoes them after the last operating point. The calibrate runs then finished at all three corners
(20:33 and 20:34).
