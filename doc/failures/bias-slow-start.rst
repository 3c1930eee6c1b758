Bias start-up slow with long mirrors
====================================

:Block: bias
:Run: ``benches/bias_start.sp`` at tt and ss_hot.

Symptom
   After the mirrors were lengthened to 2 um (for output resistance), the outputs took 282 ns
   at tt to come within 2 % after en rose. Widening the kick transistor MN4 from 0.5 to 2 um
   gained only 22 ns, and left 348 ns at ss_hot.

Cause
   The kick transistor MN4 had its source on ``sense``. The kick node only rises to about 0.53
   V (an NMOS follower from en), so MN4 had about 0.38 V of gate drive and pulled the gate
   line, which carries twelve 32/2 um gates, down slowly. After the kick, the gate line settled
   with the time constant of its capacitance over the conductance of the 25 uA diode.

Fix
   The source of MN4 went to vss, and the core branches were doubled to 50 uA (MP1 and MP2 two
   units, MN1, MN3, MN2, MN7 twice as wide, R1 and R2 half the value) for twice the diode
   conductance on ``pgate``. The first change brought the outputs to about 150 ns at tt and
   240-250 ns at ss_hot, and the second to 103 ns and 171 ns.
