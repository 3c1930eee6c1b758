Pump bench: the second cycle's charge is not the fourth's
=========================================================

:Block: pump bench (``benches/pump.sp``), at tt and ss_hot with nominal devices
:Run: hand runs of the bench's deck in ``build/spe/hand2/fastnom_*`` and ``cycnom_tt_v0.4``

Symptom
   To shorten the bench, a version measured the net charge of the second reference cycle
   (ending at 11.2 ns) instead of the fourth (ending at 19.2 ns). It read 0.97, 0.00 and
   1.28 ps at tt (vctrl 0.4, 0.6 and 0.8 V) and 6.38, 5.38 and 1.76 ps at ss_hot, against
   1.14, 1.01 and 0.33 ps and 0.92, 1.46 and 2.03 ps from the fourth cycle.

Cause
   The pump's floating nodes have not settled after two cycles. At tt and vctrl 0.4 V the net
   charge of cycles 2, 3 and 4 at zero offset was 0.37, -0.03 and 0.43 fC, and it moved by up
   to 0.5 fC between cycles at 30 ps either side. One femtocoulomb is about 3 ps at 300 uA.

Fix
   The bench keeps the fourth cycle and saves its time elsewhere. The offset of fb against the
   reference is now found in the first cycle (5.5 ns instead of 18 ns), which puts the points
   within 1 ps of where the old search put them, and the zero comes from two points 30 ps
   either side instead of a fit through three. On the 39 runs of the pump bench in
   ``build/pump/final_*`` (tt mismatch run, and nominal devices at tt, ss_hot and ff_cold) and
   the 30 of the first attempt in "Static phase error over 20 ps in the
   mismatch run", the line through the outer two points gives the
   fit's zero within 0.17 ps, because the charge is nearly linear over the 60 ps. A run simulates 44 ns instead of 76 ns and took 36 % less
   time side by side with the old deck. KLU gave the same figure to five digits and saved
   another 6 %, within the spread of the machine's load, so the deck keeps the default solver.
   A 10 ps step limit moved the figure by 0.26 ps at tt and is not used.
