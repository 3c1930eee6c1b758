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

Later cycles of the pinned start
   The bench now starts with the detector cleared and div8's ring at zero (``.ic``). A copy of its
   deck that runs on to the eighth reference cycle and solves the zero of every cycle from 4 to 8
   was run through ``signoff sim`` with a configuration under ``build/hand/`` that differs from
   ``signoff/towlok.toml`` only in the pump bench's deck (extracted pump, nominal devices, runs of
   2026-12-21 from 23:56 and 2026-12-22 from 00:37 in ``build/sim_cycles_*``). Its fourth cycle
   gives the figure of the bench's deck of commit ab6308c to the last digit. The zero is in ps, negative when fb is early:

   .. list-table::
      :header-rows: 1

      * - corner
        - vctrl (V)
        - cycle 4
        - cycle 5
        - cycle 6
        - cycle 7
        - cycle 8
      * - tt
        - 0.4
        - -1.324
        - -1.378
        - -1.328
        - -1.277
        - -1.221
      * - tt
        - 0.6
        - -1.778
        - -1.861
        - -1.862
        - -1.844
        - -1.825
      * - tt
        - 0.8
        - -0.729
        - -0.648
        - -0.689
        - -0.737
        - -0.778
      * - ss_hot
        - 0.4
        - 4.426
        - 4.428
        - 4.339
        - 4.260
        - 4.217
      * - ss_hot
        - 0.6
        - 3.831
        - 3.878
        - 3.858
        - 3.815
        - 3.775
      * - ss_hot
        - 0.8
        - -1.721
        - -1.810
        - -1.818
        - -1.801
        - -1.783
      * - ff_cold
        - 0.4
        - -0.774
        - -0.751
        - -0.714
        - -0.675
        - -0.639
      * - ff_cold
        - 0.6
        - -1.972
        - -1.961
        - -1.945
        - -1.924
        - -1.904
      * - ff_cold
        - 0.8
        - -1.575
        - -1.616
        - -1.636
        - -1.653
        - -1.671
      * - ss_cold
        - 0.4
        - -7.592
        - -7.839
        - -7.907
        - -7.831
        - -7.710
      * - ss_cold
        - 0.6
        - -6.886
        - -6.848
        - -6.875
        - -6.881
        - -6.862
      * - ss_cold
        - 0.8
        - -4.746
        - -4.607
        - -4.520
        - -4.478
        - -4.466
      * - ff_hot
        - 0.4
        - -3.123
        - -3.205
        - -3.243
        - -3.260
        - -3.266
      * - ff_hot
        - 0.6
        - -2.083
        - -2.159
        - -2.222
        - -2.271
        - -2.309
      * - ff_hot
        - 0.8
        - -9.161
        - -9.138
        - -9.145
        - -9.173
        - -9.209

   The fourth cycle reads within 0.32 ps of every later one (ss_cold at 0.4 V, cycle 6). The worst
   of each corner's three points is within 0.32 ps of the worst of the later cycles (0.08 ps at tt,
   0.002 at ss_hot, 0.32 at ss_cold and 0.05 at ff_hot), and at ff_cold it is the largest of them. The start has not fully died away by the eighth cycle:
   at ff_hot and 0.6 V the zero still grows by 0.04 ps a cycle, and at ss_hot and ff_cold at 0.4 V
   it still falls by 0.04 ps. Against the limit of 20 ps the fourth cycle stands for the settled
   figure. The mismatch run was not run this way.
