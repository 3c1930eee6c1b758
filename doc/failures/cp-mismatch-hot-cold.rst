Static phase error over 20 ps in the mismatch run at ff_hot and ss_cold
=======================================================================

Block
  ``cp``, down output stack: the output, dump, replica and reference cascodes (``MNOUTC``,
  ``MNDUMPC``, ``MNREPC``, ``MNDNC``) and the dump switches ``MNDUMP``.

Symptom
  The specification's static phase error row names no corner, so its mismatch run must hold at
  each of the five corners, while the sign-off runs the samples of the locked row at tt alone.
  The project row ``static_phase_error_mismatch_corners`` runs the pump bench's 10 samples at
  ss_cold and ff_hot. On the extracted pump with the coded cascode gate it read -26.33 and
  -25.05 ps at ff_hot and vctrl 0.8 V (samples 2 and 4), and at ss_cold -24.39, -24.56 and
  -21.70 ps (sample 4 at 0.4, 0.6 and 0.8 V) and -21.76 and -21.00 ps (sample 7 at 0.6 and
  0.8 V). With nominal devices the bench read (signed ps, fb early negative):

  ======= ======== ======== ========
  corner  0.4 V    0.6 V    0.8 V
  ======= ======== ======== ========
  tt      +0.25    -1.45    -1.17
  ss_hot  -1.13    -3.02    -6.89
  ff_cold +2.32    +0.37    -0.08
  ss_cold -9.25    -9.81    -7.56
  ff_hot  -5.08    -6.32    -13.65
  ======= ======== ======== ========

  The spread of the samples about the nominal figure is -13 to +10 ps, mostly the detector's
  flops and the down mirror (failure note on the mismatch spread), so the nominal figure must sit
  within about 6 ps of zero at every point of the two corners.

Cause
  Between pulses each output cascode's source floats to where the cascode cuts off, and at each
  turn-on its switch pulls it back to the level that carries the current. The charge for that
  step comes from the mirror's drain, partly at the expense of the dump, so each side delivers a
  little more than its current times its pulse. The node capacitance sets the size of this
  charge. With 50 fF added on ``dno`` the zero moved by -6.9 ps at ff_hot, 0.8 V and by -5.1 ps
  at tt, 0.6 V. With 50 fF added on ``upo`` it moved by +3.8 and +4.6 ps.

  At the hot corners the two sides stop balancing at high vcp. The up source cannot fall below
  vcp, so at ff_hot it rests at 0.80 V between pulses with vcp at 0.8 V and steps to about
  0.95 V, while with vcp at 0.4 V it rests at 0.72 V. The down source rests near 0.40 V and steps
  to 0.18 V at both. Over one cycle with equal pulses, the down side delivered 4.0 fC more at
  0.8 V than at 0.4 V, and the up side's delivery changed by 0.4 fC, so the zero moved by 8.6 ps
  towards fb early between 0.4 and 0.8 V.

  The offset at ss_cold has another cause. A wider down cascode moved it by -0.3 ps, while the
  dump switches' widths, which set the mirror drains between pulses, moved ss_cold more than tt.

Attempts
  Every probe below is a hand edit of the joined extraction (``build/layout/cp_joined.spice``),
  run through the pump bench's own deck at the kit's corners. The zero is in signed ps.

  ============================================================ ======= ======= ======= =======
  change                                                       ff_hot  ff_hot  ss_cold tt
                                                               0.8 V   0.4 V   0.6 V   0.6 V
  ============================================================ ======= ======= ======= =======
  none                                                         -13.65  -5.08   -9.81   -1.45
  the drawn junction of ``dno`` removed                        -7.19   +2.13   -7.16   +2.95
  dummy NMOS on ``dno`` with its gate on ``dnb``, 4 um         -7.18   +2.40   -3.24   +6.30
  up cascodes 1.5 times as wide, diode ``MPCBD`` 2.4 um        -7.95   -1.12   no op   +2.04
  down cascodes 1.5 times as wide                              -7.79   +1.01   -10.13  -0.89
  both cascodes 1.5 times as wide                              -1.24   +5.41   -9.14   +2.73
  down dump switches 4 um a finger                             -3.96   +5.43   +7.71   +12.06
  up dump switches 8 um in all                                 -8.00   +0.08   no op   +1.40
  down cascodes 1.5 times, down dump switches 2.6 um           -2.78   +6.45   -2.07   +5.35
  the same, cascode source junctions 1.5 times                 -5.09   +3.97   -3.22   +3.45
  the same, down dump switches 2.8 um                          -3.75   +5.42   -1.16   +5.03
  ============================================================ ======= ======= ======= =======

  "no op" marks runs that found no operating point before the bench's start was mended (failure
  note on the mismatch samples' start). Every change that moves charge alone (capacitance, the
  dummy) moves tt at least as far as ss_cold, and tt's samples reach 9 ps above its nominal
  figure, so none of them can center both corners.

  1. The dummy NMOS of 4 um on ``dno``, driven by ``dnb``, which cancels part of the switch's
     charge on that node. The mismatch run read -20.08 ps at ff_hot, 0.8 V (sample 2), -17.47 ps
     at ss_cold, 0.6 V, and +18.24 ps at tt, 0.4 V (sample 5). It misses at ff_hot and leaves tt
     1.8 ps inside the limit, so it was not adopted.
  2. The down cascodes 1.5 times as wide (``MNOUTC`` and ``MNDUMPC`` 72 units, ``MNREPC`` 36,
     ``MNDNC`` 6, so every ratio stays) and the down dump switches 2.6 um a finger against the
     output switch's 2 um. The wider cascode runs at a lower overdrive, so its source steps less
     at turn-on. That moves the hot corners and leaves tt and ss_cold where they were. The
     wider dump holds ``dnm`` about 30 mV higher between pulses than while the output switch
     conducts. At each turn-on ``dnm`` falls to the output path's level, and the mirror takes
     that step's charge from the drain's capacitance instead of from vcp. That moves ss_cold 1.3
     times as far as tt. On the hand netlist the mismatch run read -15.52 to +15.35 ps at
     ff_hot, -15.68 to +12.77 ps at ss_cold and -4.75 to +15.18 ps at tt, over the three vctrl.
     The current match stayed within 0.88 % and the amplifier's DC loop gain at least 41.6 dB at
     codes 8 and 15 at the five corners (``pump_match`` and ``cp_loopgain``), and the code 8
     current fell by 0.2 to 2.3 %.
  3. Attempt 2 as drawn, with 1.6 um cascode fingers in two output halves. The drawing puts 66 fF
     of wiring on ``dno``, against 45 fF before, and the extraction reads -7.82 ps at ff_hot,
     0.8 V with nominal devices. Sample 2 read -22.33 ps there, so the row still missed.
  4. The drawing that stands. The down cascodes have 3.2 um fingers at half the count (``MNOUTC``
     36, ``MNDUMPC`` 36, ``MNREPC`` 18, ``MNDNC`` 3, the same widths as attempt 2), which halves
     the columns and stubs on ``dno`` (35 fF of wiring). The up output cascode's segment starts
     and ends on vcp columns, so its end dummies no longer sit on ``upo``. The down dump switches
     are 2.7 um a finger. The extraction reads, with nominal devices (signed ps):

     ======= ======== ======== ========
     corner  0.4 V    0.6 V    0.8 V
     ======= ======== ======== ========
     tt      +5.77    +2.94    +2.61
     ss_hot  +8.23    +3.58    -0.72
     ff_cold +6.32    +3.76    +2.90
     ss_cold -2.73    -4.15    -2.75
     ff_hot  +5.65    +2.51    -3.90
     ======= ======== ======== ========

     On the same rows centred on an axis 26 um further right, whose nominal figures differ from
     these by 0.7 ps at most, the mismatch run read -16.69 to +11.45 ps at ff_hot, -16.17 to +8.80 ps at ss_cold and
     -9.16 to +12.04 ps at tt over the three vctrl. The current match stays within 0.83 % and the
     amplifier's DC loop gain at least 41.9 dB with a margin of at least 72.5 degrees at codes 8 and
     15 at the five corners, and the crossings ss_bcs, ff_wcs and ss_bcs_hot meet every pump row
     ("Crossing corners").

  The extraction gives the outer column of each segment's end dummy the Metal1 area and
  perimeter of its whole net as junction (pending ``extraction-end-junction``). Before the up
  cascode's ends moved to vcp, ``upo`` carried 37 um2 of it, and ``dno`` carries 31.9 um2 in the
  drawing that stands. The table above includes that junction on ``dno``. Removing such a lump
  from ``dno`` by hand moved the zero by +6.5 ps at ff_hot, 0.8 V and +4.4 ps at tt, 0.6 V on the
  first drawing, so the real pump sits that much further towards fb late than its extraction.

Status
  Met by attempt 4. In the CI run of 2026-12-23 from 01:58 on a clean clone (commit 9580e16) the
  row reads at most 13.41 ps at ff_hot (vctrl 0.4 V) and 18.74 ps at ss_cold (vctrl 0.6 V,
  sample 4), with the nominal figures of the table above to the digits given. The margin at
  ss_cold is 1.3 ps. The two placements of the same rows drew different samples, and their worst
  ss_cold sample moved by 2.6 ps, so the margin rests on the draw as much as on the design.

Run
  Hand runs in ``build/hand/h/`` of the working copy, 2026-12-22 from 23:26 to 2026-12-23
  01:06: ``mk.py`` builds one run of the pump bench's deck from a sign-off run folder with a
  netlist variant (``--seed`` for a mismatch sample with the kit's mismatch libraries), and
  ``edit.py``, ``sweep.sh``, ``pts.sh`` and ``mc.sh`` make the variants and sweeps. Their
  mismatch samples agree with ``signoff sim`` to the digits printed. The current match and loop
  gain are ``signoff sim`` of ``pump_match`` and ``cp_loopgain`` on the extraction
  (``build/hand/e27_match``, ``e27_lg``, 2026-12-23 from 01:08), and the crossings are
  ``signoff sim`` from a copy of ``crossings/crossings.toml`` that names the extraction
  (``build/hand/x_*``).
