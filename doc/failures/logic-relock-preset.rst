logic: relock searched before the preset had brought vcp back
=============================================================

After a loss of lock the sequencer went straight to the band search, whose first trial waits only
``SETTLE_CYCLES`` (0.208 us) with the preset on before counting. A loop that has run off can leave
vcp near a rail, and the preset's buffer sinks about 100 uA, so C1 (about 80 pF) needs about
0.5 us to come back from 1.2 V to vmid. The first trials would then have been counted with vctrl
away from vmid, and the search could have kept the wrong band.

A relock now returns to the start wait (``STARTUP_CYCLES``, 1.024 us) with the preset on and div8
held in reset, and then searches as after a cold start.

The fault was found from the cold-start figures and the preset's sink current, by calculation.
No run of a relock from a railed filter was made, in transistors or in the model.
