div2: tank load above the shared allowance
==========================================

With 55 fF coupling capacitors the divider put 25 fF on each tank node and the two cells together
38 fF (``benches/div2_load.sp``, ``benches/drv_load.sp`` at tt), against about 30 fF. The
divider's coupling capacitors were cut to 30 fF, which gives 18.6 fF and still divides at
0.05 V of input at tt. The driver keeps 55 fF, as a smaller capacitor cost it the swing at
ss_hot, so the pair now loads each node with about 32 fF.
