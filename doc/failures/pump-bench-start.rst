Pump bench: the fourth cycle still carries the start
====================================================

:Block: pump bench (``benches/pump.sp``), extracted pump, nominal devices at tt, vctrl 0.6 V
:Run: hand runs of the bench's deck in ``build/h_short/hand/cyc_tt06`` and ``cycen_tt06``, eight reference cycles at each offset

Symptom
   With the runs lengthened to eight reference cycles, the zero of the net charge kept moving
   after the fourth cycle, which the bench reads. It read 4.73, 4.57, 4.51, 4.39 and 4.29 ps
   (fb early) in cycles 4 to 8. Releasing the divider 2 ns earlier, with everything else the
   same, moved the bench's figure from 4.73 to 4.84 ps.

Cause
   The operating point leaves the detector with its dn output high, so the pump drives vcp
   from the start of the run until the first reference edge resets the detector, about 4.4 ns
   later (1.3 pC). A slow node of the pump then settles over many cycles, and the fourth
   cycle's charge depends on how long that first pulse lasted. With the detector held in reset
   by ``pfd_en`` until 3.2 ns, as the loop does before its release, the same cycles read
   3.64, 3.63, 3.58, 3.55 and 3.52 ps.

Fix
   None yet. The bench keeps its start, so that its figures stay comparable with the runs
   reported so far. Its figure is the larger of the two readings at this point, by 1.1 ps, and
   the static phase error limit of 20 ps is not in question. A bench that starts the detector in
   reset and reads a settled cycle would need its run length checked again at every corner
   and for the mismatch run.
