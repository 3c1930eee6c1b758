Static phase error at the reference pin over 20 ps in the mismatch run
======================================================================

Block
  ``pfd`` (the reference replica path, input buffers, flops, output branches and reset gate), with
  ``cp`` as drawn, ``bias`` and ``div8``, as wired in ``benches/pump.sp``.

Symptom
  The pump bench timed its zero from fb to ``ref_late``, the reference edge after the detector's
  replica of div2's converter and div8's output stage. That path takes 560 ps at tt and 765 ps at
  ss_hot through small stages, one of them on a slow RC edge, and its delay moves with mismatch.
  In the loop its delay sets when the reference edge is compared, so its spread is static phase
  error at the ``ref`` pin, which the bench left out. With nominal devices the two points differ
  by the path's nominal delay alone, which hid it.

  The row ``static_phase_error_pin`` refers the zero to the pin (the change of the pin to
  ``ref_late`` delay from its nominal value at the corner is added) and judges mean +- 3 sigma over
  the ten mismatch samples at each corner. On the landed detector (commit c8b6b1a, ``signoff sim
  signoff/towlok.toml pump --samples 10``, runs of 2026-12-26 from 15:14 and 16:20) it read, at the
  worst vctrl, in ps:

  ========== ======= ======= ======= ======= =======
  figure     tt      ss_hot  ff_cold ss_cold ff_hot
  ========== ======= ======= ======= ======= =======
  mean +- 3s +21.44  -30.63  +21.09  -29.90  -27.57
  vctrl (V)  0.4     0.8     0.4     0.8     0.8
  ========== ======= ======= ======= ======= =======

  Twenty samples at ss_hot and ss_cold gave a spread of 8.2 to 8.8 ps rms at the pin, against 7.8
  to 9.0 ps at ``ref_late``. The fixed-draw row ``static_phase_error_mismatch_corners`` held only
  because its ten draws fell inside 20 ps.

Cause
  Shares from hand runs of the sign-off deck in which ``mm_ok=0`` turns off every device's draws
  outside one group (the kit's bondpad library left out, which otherwise makes ngspice ignore
  the added parameter), 20 seeds at ss_hot and 0.8 V, sigma of the zero at the pin:

  ====================================================== ==========
  group with its draws on                                sigma (ps)
  ====================================================== ==========
  reference replica path (converter copy, flop, buffer)  9.0
  every other device                                     6.8
  the pump alone                                         4.1
  ====================================================== ==========

  and at ss_hot and 0.4 V (18 seeds, a deck that reads the second cycle): the detector's flops
  6.4, the pump's mirrors and amplifier 3.0, the output branches 2.1, the pump's switches 1.4,
  the input buffers 1.3, div8 0.3, the reset gate 0.3 and the bias 0.2.

  In the replica path the converter copy's first inverter (``M_converter_a_n``, 0.5 um) carries
  most of it (7.1 ps per sigma at ss_cold, linear sensitivities): it is starved while it drives
  the RC edge at the slow corners, so its threshold sets the edge's current. Next come
  ``M_converter_b_p`` on the slow edge (3.7 ps), the rppd (2.1) and ``M_converter_c_n`` (2.2).
  In the flops the set and clear devices move the zero by 1 to 2.9 ps per 10 mV, and 2 nm of
  length on ``M_up_set2`` moves it by 1.3 ps. The kit draws length per instance with a 2 nm
  spread at any width, 1.5 % of a 0.13 um gate, so a wider device or a multiplier does not
  average it, while separate instances do.

Attempts
  1. The converter copy as eight parallel devices (``m=8``), the rppd eight times as wide and the
     cmim eight times the area, so each stage keeps its delay and rail sensitivity. The path's
     own spread (pfd-alone deck, seeds 1 to 40) fell from 4.9, 7.1, 3.7, 7.7 and 4.9 ps to 3.6,
     4.2, 3.0, 3.9 and 4.0 ps (tt, ss_hot, ff_cold, ss_cold, ff_hot). The length draws of the
     single instances remained. Rejected variants: the first inverter alone at 4 um moved the
     delay by up to 112 ps and the rail sensitivity by 3 ps per 100 mV at ss_hot; longer gates on
     the slow-edge stage slowed it by 160 to 250 ps.
  2. The converter copy, its clock loads and the replica flop as eight separate instances each,
     the flop's load tuned to 92.3 fF so the flop and buffer keep their delay and sensitivity. The
     path's spread reads 1.9, 2.5, 1.5, 2.5 and 2.0 ps on seeds 1 to 40 and 1.6, 2.2, 1.4, 2.4 and
     1.7 ps on 20 samples of seed 1000. Against the landed path its nominal delay moves by 6.3 ps
     at most and its rail sensitivity by 0.72 ps per 100 mV at most (ff_cold and ff_hot), and the
     detector draws 241 uA more at ff_cold.
  3. The detector: input buffers 4u/2u, set devices 6 um and clear devices 3 um each in three
     instances, disarm 4 um in two, the output branches split in two and the inverters into the
     pump's switches wider, the reset gate 3 um, and ``C_reset`` 10 fF, which sets the reset pulse
     without adding mismatch (the faster flops had shortened the dn pulse from 245 to 126 ps at
     ss_hot, moving the zero towards fb early). The detector and switch groups' spread at ss_hot
     and 0.4 V fell from 6.9 to 3.1 to 3.3 ps in the sizes tried; the earlier sizes of this round
     moved the nominal zero to -10 to -14 ps at ss_cold or at ff_hot and 0.8 V and were rejected.

  The design takes attempts 2 and 3. With both, hand runs at ss_hot and 0.4 V (16 seeds, one group
  on at a time) read 2.7 ps rms for the replica path and about 5 ps for every other device, the
  pump's mirrors being the largest part left, so about 5.7 ps at the pin against 8.3 before.

Status
  Not met at ss_hot, ss_cold and ff_hot. The CI run of commit 4072ac5 on a clean clone
  (2026-12-26 from 18:02) reads, at the worst vctrl, in ps:

  ===================================== ======= ======= ======= ======= =======
  figure                                tt      ss_hot  ff_cold ss_cold ff_hot
  ===================================== ======= ======= ======= ======= =======
  mean +- 3 sigma at the ``ref`` pin    +19.38  -29.67  +16.36  -22.93  -29.07
  vctrl (V)                             0.4     0.8     0.4     0.6     0.8
  spread at the pin (ps rms)            5.4     7.8     4.0     7.1     5.9
  nominal zero, worst                   5.45    6.26    6.53    2.57    9.04
  worst of the ten samples, ref_late    8.97    16.33   8.36    12.30   18.11
  ===================================== ======= ======= ======= ======= =======

  On ten other draws at ss_hot (``--seed 1000``, run of 2026-12-26 from 18:03; ss_cold was stopped
  after two samples to free the machine for CI) the row reads +28.74 ps at 0.4 V, -22.07 at 0.8 V,
  with a spread of 6.7 to 6.9 ps rms at the pin.

  On both sets of draws the spread at the pin is larger than the detector's and the replica
  path's spreads summed as independent parts (at ss_hot and 0.4 V, 7.5 ps against 5.2 at
  ``ref_late`` and 3.1 for the path), so the two move together on these draws, while the hand
  runs with one group on at a time gave 2.7 and about 5 ps. Why is not traced.

  The remaining spread is the pump's mirror mismatch over the reset pulse, about 3 ps rms, the
  detector's, about 3, and the replica path's, about 2.5 to 3, about a nominal zero that moves by
  up to 12.4 ps from vctrl 0.4 to 0.8 V at the hot corners. Meeting the row needs the pump's
  mirrors larger or the reset pulse shorter with the zero centred again, which redraws the pump.

  The sizes raise the model's supply jitter at ss_cold, a row that was already missed, from 5.25
  to 5.76 ps pp (the pump's part from 3.20 to 3.66) and at the other corners by 0.03 to 0.22 ps pp,
  all within 4. The static phase error row binds at every corner and now holds at tt and ff_cold,
  where it missed before, so it was weighed above the growth of a row that misses at one corner
  only, and the sizes were kept. The other rows hold where they held, among them the spur (-77.7
  dBc at worst), lock, swing, duty and the power (15.4 mW at tt, from 14.9).
