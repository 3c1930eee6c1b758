Static phase error over 20 ps in the mismatch run
=================================================

Block
  ``pfd`` and ``cp``, with ``bias`` and ``div8``, as wired in ``benches/pump.sp``.

Symptom
  The mismatch run at tt (10 samples, vctrl 0.4, 0.6 and 0.8 V, schematic) read 21.19 ps in
  sample 9 at 0.4 V and 20.06 ps at 0.6 V, against 20 ps. The ten samples at 0.4 V had an rms
  of 10.8 ps, and nominal devices read 1.14 ps.

Cause
  The spread comes from the detector's two flops and the pump's down mirror, in about equal
  parts, with the detector's output branches and the pump's bias next.

  The shares were found on hand runs of the bench's own deck with a copy of the kit's MOS
  mismatch models in which each device's draws are scaled by two instance parameters, one for
  the threshold and current factor and one for width and length. A device scaled to zero still
  takes its numbers from the seeded sequence, so every other device keeps its draw, unlike
  ``mm_ok=0``, which skips the draws and redraws every later device. The deck with every
  scale at 1 gives 21.1914 ps in sample 9, as the sign-off run did. Each column below has one
  group's mismatch on alone, as the change from the run with every transistor nominal (the
  kit's resistor and capacitor mismatch stays on). Figures are signed, fb minus reference at
  zero net charge, in ps, at vctrl 0.4 V.

  ============================================================================= ========= ========= =========
  group (transistors)                                                           sample 9  sample 1  sample 10
  ============================================================================= ========= ========= =========
  every group on, as in the sign-off run                                        +21.19    -15.12    +13.46
  none on                                                                       +1.06     +1.28     +1.10
  detector flops: set, arm, disarm, clear (12)                                  +7.84     -3.65     +6.59
  pump mirrors and their cascodes (``MNOUT``, ``MNREP``, ``MPOUT``, ``MPREP``)  +7.72     -5.50     +2.72
  detector output branches (16)                                                 +3.84     -1.58     +0.17
  pump bias and code mirrors (``MNDN``, ``MPK*``, ``MNIB``)                     +2.46     -3.58     +1.17
  div8                                                                          +1.27     +0.93     +1.11
  pump switches, dump and replica switches                                      -1.23     -1.65     +1.16
  detector input inverters (4)                                                  -0.60     -1.21     +0.12
  detector reset gate and enable (8)                                            -0.26     +0.50     +0.25
  error amplifier                                                               +0.27     +0.07     +0.03
  bias, converter replica, preset buffer (sample 9 only)                        below 0.2
  ============================================================================= ========= ========= =========

  In the flops, the threshold and the width and length draws count about equally (sample 9:
  +3.71 and +4.20 ps, sample 10: +2.57 and +4.07 ps). The kit draws 2 nm of length at any
  size, 1.5 % of a 0.13 um gate, so wider flop devices would remove only the threshold part.

  The pump's part is the current mismatch of the down mirror against its replica. With each
  switch held on alone as in ``pump_match`` (in a copy of that deck with div8 and the detector
  placed ahead, so that every device gets its draw of the sign-off run), up and down differed by
  -4.0, 4.5, 0.5, 5.1, -0.2, -1.0, -1.5, -2.0, 5.3 and 2.9 % in samples 1 to 10 at vctrl 0.4 V
  (rms 3.3 %), against 0.11 % with nominal devices. ``MNOUT`` and ``MNREP`` (1.6 um by 0.26 um)
  gave 4.8 % of sample 9's 5.3 %, 2.1 % from threshold and 2.6 % from width and length. They run
  in moderate inversion (``nd`` at 0.42 V, 75 mV above threshold, gm/Id of 15.5 /V at tt), so a
  threshold offset costs about 1.5 % per mV. Over the 168 ps reset pulse, 1 % of mismatch moves
  the zero-charge offset by about 1.7 ps.

Attempts
  1. ``MNDN``, ``MNOUT`` and ``MNREP`` at twice their width and length (3.2 um by 0.52 um), so
     the density, the mirror ratio and ``nd`` stay where they were. The current mismatch of
     the ten samples fell to an rms of 2.0 %, and the mismatch run read (ps, signed, samples 1
     to 10):

     ========= ====== ===== ===== ===== ===== ===== ===== ===== ===== =====
     vctrl (V)   1      2     3     4     5     6     7     8     9    10
     ========= ====== ===== ===== ===== ===== ===== ===== ===== ===== =====
     0.4       -9.54  4.13  3.47  10.11 9.48  1.50  3.61  4.14  15.65 11.88
     0.6       -11.12 2.07  1.38  8.05  7.37  -0.29 1.19  1.92  12.92 10.05
     0.8       -12.88 3.23  1.02  9.48  7.64  0.69  1.42  3.08  11.62 11.23
     ========= ====== ===== ===== ===== ===== ===== ===== ===== ===== =====

     The worst is 15.65 ps (sample 9, 0.4 V), and the rms at 0.4 V is 8.6 ps. The sign-off run
     of the installed schematic, with the shortened bench, read 15.56 ps for the same point
     and agreed with these 30 figures within 0.16 ps.

     With nominal devices the bench reads 1.34, 0.25 and 2.58 ps at tt (vctrl 0.4, 0.6 and
     0.8 V), 0.11, 0.61 and 5.03 ps at ss_hot, and 3.64, 1.25 and 0.04 ps at ff_cold, against
     1.14, 1.01 and 0.33 ps at tt, 0.92, 1.46 and 2.03 ps at ss_hot, and 2.35, 0.98 and
     0.51 ps at ff_cold before. Up and down still match within 0.32 % at code 8 (worst ss_hot,
     0.8 V). The longer mirror gives a little more current at the same code: code 8 at vcp 0.6 V rises by 1.0 % at tt, 2.5 % at ss_hot and 0.7 %
     at ff_cold, and code 15 by 2.7, 1.6 and 2.5 %.
     The pump alone with ideal pulses (``cp_ideal_drive`` at tt) reads 16.8 ps against
     14.7 ps before. The loop bench and the model bench were not run on this schematic.

  A probe on top of the first attempt, not run in full, doubled the width of the flops' set,
  disarm and clear devices (4 um set, 2 um disarm and clear). At vctrl 0.4 V it read 15.63,
  -4.29, 12.77 and 13.91 ps in samples 9, 1, 4 and 10 (15.56, -9.51, 10.06 and 11.89 ps with
  the first attempt alone), but 4.55 ps with nominal devices instead of 1.34 ps, and the
  charge slope fell from 306 to 284 uA. The narrower spread was spent on the nominal shift,
  so the flops keep their sizes.

Status
  Met by the first attempt, which is in the schematic, with 4.4 ps left at the worst point.
  The detector's flops are now the largest part. A second draw of ten samples at vctrl 0.4 V
  (``--seed 2``) reads at most 12.77 ps (sample 20006) with an rms of 5.6 ps, against 9.74 and
  5.45 ps before the change, so in that draw the worst sample grew and the rms did not fall. The margin
  rests on the draw as much as on the design. Because the pump current per code moved by
  more than 1 % at ss_hot, the trim table must be generated again (``make trim``). The slow
  crossing ss_bcs moves the other way, from 20.7 to 23.9 ps at vctrl 0.6 V with nominal devices
  (see "Static phase error over 20 ps at the slow crossings").

Run
  Hand runs in ``build/spe/hand2/`` (group runs ``s9_*``, ``s1_*``, ``s10_*``, the attempt's
  ``a1_*``, the probe's ``a2_*``) and current probes in ``build/spe/hand3/``, each folder with
  its deck, ``cells.spice`` and ``run.log``, made by ``build/spe/tools/hand.py`` with the
  scaled models in ``build/spe/lib/``. Sign-off runs of the installed schematic:
  ``signoff sim signoff/towlok.toml pump --corner tt --samples 10`` in
  ``build/spe/signoff_a1_tt``, the nominal corners in ``build/spe/signoff_a1_ss_hot`` and
  ``build/spe/signoff_a1_ff_cold``, the second draw in ``build/spe/signoff_a1_seed2``, and
  ``pump_match`` in ``build/spe/signoff_match_*``. The
  current per code is from operating points of the bias and pump in ``build/spe/icp/``.
