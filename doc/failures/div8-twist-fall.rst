div8: the and-or-invert twist lost the count, then the fold, at ss_hot
=====================================================================

The first cut of the self-correcting twist kept the old inverter's 0.3 um NMOS on ``q4``. The
gate's own drains added to ``twist``, so ``twist`` fell later after ``q4`` rose, and at ss_hot
``benches/blocks/div8_fmax.sp`` read a ratio of 9 from 3.2 GHz up (the inverter had held 8 up to
3.4 GHz). Halving the load on ``q1`` did not help. The NMOS on ``q4`` is now 0.6 um, and the
ratio is 8 up to 3.4 GHz at ss_hot again.

On the way the PMOS pair on ``q4`` and ``fourth_latch`` was widened to 1.2 um. That PMOS on
``fourth_latch`` loaded the latch node and fought the NMOS pair while ``fourth_latch`` rose, and
the fold, which has half a clock period, missed: at ss_hot state 0000 stayed in the second cycle
(``benches/div8_states.sp``, fb never settled for state 0). The PMOS pair is back at 1 um on
``q4`` and 0.6 um on ``q1`` and ``fourth_latch``, and the NMOS pair of the product term is 1 um.
A probe of the same bench from state 0000 at ss_hot now joins the count with the clock at 2.0,
2.5 and 3.0 GHz.
