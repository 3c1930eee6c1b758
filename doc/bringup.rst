Loop bring-up
=============

The loop was first closed with every block as a behavioural stand-in (``benches/standin/``),
then with each block on transistors alone among stand-ins, at tt. ``make bringup`` repeats the
second step. The table comes from that run (schematic of the one block, stand-ins elsewhere,
ngspice, 340 ns each). Swing and power mean little here, because the stand-ins draw nothing
from the rail and the stand-in driver is a limiter behind 50 Ohm.

.. list-table::
   :header-rows: 1

   * - Block on transistors
     - Lock error (ps)
     - Count error
     - Loop CPU time (s)
   * - none (all stand-ins)
     - 12.5
     - 0
     - 5
   * - bias
     - 12.5
     - 0
     - 29
   * - pfd
     - 4.4
     - 0
     - 78
   * - cp
     - 12.5
     - 0
     - 84
   * - vco
     - 13.9
     - 0
     - 85
   * - div2
     - 8.5
     - 0
     - 40
   * - div8
     - 12.5
     - 0
     - 79
   * - div4
     - 12.8
     - 0
     - 43
   * - drv
     - 12.5
     - 0
     - 24

The 12.5 ps that recurs is the behavioural detector and dividers: their XSPICE flops move an
edge by up to one time step. With every block on transistors the loop locked at all three
corners; those figures are in the README's results.

The cells were all ready at the same time, so the whole transistor loop was run before these
single-block runs, which were made afterwards as the record of each block in the loop.
