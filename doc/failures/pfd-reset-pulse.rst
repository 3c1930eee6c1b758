pfd: reset pulse too wide and output branches skewed
====================================================

The first cut of ``pfd`` built the reset from a NAND of both flop states, a NAND with ``en`` and a
long-channel inverter. The reset pulse came out at 360 ps at tt (296 ps with a short channel),
well above the 100 to 200 ps target, because three minimum-size gates sat in the loop. In the same
cut ``upb`` was taken through a pass gate from the node that also fed the ``up`` inverter, so that
one node drove 10 fF through the pass gate, and ``upb`` crossed 20 to 26 ps before ``up``.

The reset is now one and-or-invert gate of the two states and an inverted ``en`` (the ``en``
inverter is static and sits outside the loop), with the flop's disarm and clear devices at 1 um.
Each output now has its own two-stage branch, an inverter then an inverter for ``up`` and a pass
gate then an inverter for ``upb``. The reset pulse is 168 ps at tt and the crossings are within
about 1 ps.

The failure was shown by ``benches/pfd_tt.sp`` run at zero offset only.
