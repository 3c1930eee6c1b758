Loop bench: count of the transistor run caught the step's own correction
========================================================================

:Block: loop bench (transistor run of the two-run loop)
:Run: ``signoff sim signoff/towlok.toml loop`` at tt, ss_hot and ff_cold side by side (schematic), 21 reference cycles after the release

Symptom
   With 21 reference cycles after the release, the count row read 1 at ss_hot (321 oscillator
   cycles) and 0 at tt and ff_cold, although every other row of the run was met and the pump
   removed its 60 ps step as the model does (ratio 1.10).

Cause
   The count's window was the last 20 of the 21 cycles, so it held almost the whole correction.
   At ss_hot fb moved from 70 ps late to 14 ps early over it, so the oscillator made about
   320.3 cycles, and the whole edges inside the window read 320 or 321 depending on where the
   window's first edge fell in the tank's cycle. That placement is fixed by the divider's delay
   at the corner, which gave 321 at ss_hot.

Fix
   The transistor run lasts 33 reference cycles after the release. The pump has 13 cycles to
   remove most of the step before the count's window opens, and fb moves by a few
   picoseconds only inside it. The run costs about 48 ns more on transistors.
