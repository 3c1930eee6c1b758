Static phase error over 20 ps in the mismatch run at ss_hot
===========================================================

Block
  ``pfd`` output branches (the first inverters and the pass gates), as they drive ``cp`` in
  ``benches/pump.sp``.

Symptom
  The project row ``static_phase_error_mismatch_corners`` ran its ten samples at ss_cold and
  ff_hot only. Run at ss_hot on the joined extraction of the pump (``signoff sim
  signoff/towlok.toml pump --corner ss_hot,ff_cold --samples 10``), sample 5 read 22.74 ps at
  vctrl 0.4 V against at most 20. ff_cold held, with 11.90 ps at most. Signed figures (fb minus
  reference at zero net charge, ps):

  ======= ====== ======= ====== ====== ======= ====== ====== ======= ======= ====== ======
  point   nom    1       2      3      4       5      6      7       8       9      10
  ======= ====== ======= ====== ====== ======= ====== ====== ======= ======= ====== ======
  0.4 V   +8.23  +9.07   +4.07  +13.82 -3.38   +22.74 +6.12  -0.53   +12.67  +3.58  +13.59
  0.6 V   +3.58  +4.85   -1.04  +7.97  -8.21   +18.24 +1.56  -5.90   +8.59   -0.47  +9.18
  0.8 V   -0.72  +0.62   -4.95  +2.37  -12.61  +14.97 -3.13  -11.11  +4.30   -5.10  +6.14
  ======= ====== ======= ====== ====== ======= ====== ====== ======= ======= ====== ======

  At ss_hot and 0.4 V the ten samples span 26.1 ps around a centre 9.7 ps towards fb late, while
  at ss_cold they span up to 35.8 ps around a centre within 2 ps of zero. The nominal zero at
  ss_hot falls by 9 ps from 0.4 to 0.8 V.

Cause
  The shares were found as in the failure note on the mismatch spread: hand runs of the sign-off
  run's own deck and cells, with a copy of the kit's MOS mismatch models in which two instance
  parameters scale each device's threshold and current-factor draw and its width and length draw.
  The scale multiplies the draw after it is taken, because the kit's ``agauss`` with a zero
  spread takes no number and so shifts every later device's draw. The kit's bondpad library,
  which the sign-off header includes, makes ngspice ignore such added instance parameters, so the
  hand runs leave it out (the bench does not use the pad). With every scale at 1 the runs give
  the sign-off figures to the digits printed. Each column has one group's mismatch on alone, as
  the change from the run with every transistor nominal (8.60, -2.67 and -4.08 ps), in ps:

  ================================================== ============ ============= =============
  group                                              ss_hot 0.4 V ss_cold 0.8 V ss_cold 0.6 V
                                                     sample 5     sample 5      sample 4
  ================================================== ============ ============= =============
  every group on, as in the sign-off run             +14.14       +21.14        -14.67
  detector output branches (16)                      +5.82        +7.08         -3.23
  pump switches, dump and replica switches           +4.04        +3.23         +2.09
  pump bias and code mirrors                         +3.00        +1.92         +1.61
  pump down mirror (``MNOUT``, ``MNREP``)            +1.94        +3.41         -3.04
  up cascodes and their gate branch                  -0.16        +4.56         +0.12
  detector flops (12)                                +0.79        +1.04         -5.33
  detector input inverters (4)                       +0.76        +0.99         -5.71
  every other group                                  below 0.4    below 0.4     below 0.5
  ================================================== ============ ============= =============

  In the output branches of sample 5 at ss_hot the threshold draws give +5.03 ps and the width
  and length draws +0.81 ps. The first inverter of the ``up`` branch carries most of it
  (``M_up_first_n`` +3.48 ps, ``M_up_first_p`` +1.63 ps): its input, the flop's state node, has
  a slow edge at ss and 125 C, so a threshold step moves its switching instant, and with it the
  handover between the pump's dump and output switches. The spread is therefore spread over the
  detector and the pump, and no single group can bring ss_hot within the limit. The row misses
  because ss_hot's samples sit off centre, while ss_cold's, the widest, are centred.

Attempts
  Each attempt is a hand edit of the detector's netlist in the same runs, with every mismatch
  group on.

  1. The detector's flops, output branches, input inverters and reset gate at twice their width.
     The output branches' part of ss_cold sample 5 fell from 7.08 to 4.83 ps, but the reset pulse
     grew from 205 to 251 ps at ss_cold (the shorter pulse at 30 ps offset), the pump's parts grew
     with it, and ss_hot sample 5 read 26.49 ps. Not adopted.
  2. The reset gate's stack at 1.2, 1.4 and 1.7 times its width, to shorten the pulse over which
     the pump's current mismatch counts. ss_hot's span stayed at 26.3 to 26.5 ps and ss_cold's
     fell from 35.8 to 33.7, 31.2 and 29.8 ps, but the zero moved towards fb early at every
     corner, and ss_cold read -20.10, -22.79 and -28.23 ps at 0.6 V. At twice the width the pulse
     fell to 90 ps at tt and the zero moved by up to -11.7 ps. Not adopted.
  3. The output branches' sizes as a timing trim. Each branch's first inverter and pass gate set
     when the pump's switches change over, and each moves the zero by a different amount at each
     corner. Each at twice its width moved the nominal zero by (ps, mean of 0.4 and 0.8 V):

     ================= ======= ======= ======= ======= =======
     doubled           ss_hot  ss_cold tt      ff_cold ff_hot
     ================= ======= ======= ======= ======= =======
     up first inverter +16.0   +18.0   +14.1   +9.4    +9.7
     dn first inverter -16.4   -21.8   -13.8   -10.4   -8.2
     up pass gate      +3.4    +1.1    +1.0    +0.3    +2.3
     dn pass gate      -10.6   -7.7    -6.3    -2.4    -5.2
     ================= ======= ======= ======= ======= =======

     The dn pass gate moves ss_hot 1.4 times as far as ss_cold, and the up first inverter gives
     back most of the shift at the other corners and lowers that inverter's threshold spread.
     On the 165 points of the five corners the up first inverter at 1.5 times and the dn pass
     gate at 2 times read at most 19.20 ps (ss_cold, 0.8 V, sample 5) and 18.58 ps (ss_hot,
     0.4 V). With the dn first inverter at 1.1 times as well, 18.73 and 18.67 ps. With the dn pass
     gate at 2.2 times, 18.84 ps at ss_cold, 0.6 V, on the 44 points of ss_hot (0.4, 0.8 V) and
     ss_cold (0.6, 0.8 V). The three with the up pass gate, all at 1.4 times those sizes, read 23.12 ps
     there.

  The schematic takes attempt 3 between the last two: ``M_up_first`` 2.2u/0.9u, ``M_dn_first``
  1.6u/0.65u and ``M_dn_pass`` 1.05u/2.1u. The ten samples now span 23.7 ps at ss_hot and
  0.4 V and 33.4 ps at ss_cold and 0.8 V, against 26.1 and 35.8 ps before.

Status
  Met on the ten fixed draws alone. Other draws of the same statistics read past 20 ps at every
  corner, because the ten draws span 23.7 ps at ss_hot and 0.4 V and 33.4 ps at ss_cold and 0.8 V
  about a centre up to 7.8 ps off zero, and the bench timed the reference at ``ref_late``, so the
  mismatch of the detector's reference replica path was not in the figure. Referred to the
  ``ref`` pin and judged as mean +- 3 sigma, the row misses, and the detector has since been
  resized again (failure note on the static phase error at the reference pin). On the sizes of
  this note, ``signoff sim signoff/towlok.toml pump --samples 10`` on the schematic with the
  joined pump extraction (2026-12-23 from 16:40) read, worst over vctrl 0.4, 0.6 and 0.8 V, in ps:

  ======================================= ====== ====== ======= ======= ======
  figure                                  tt     ss_hot ff_cold ss_cold ff_hot
  ======================================= ====== ====== ======= ======= ======
  nominal devices                         5.25   6.25   7.80    5.66    6.48
  ten samples                             12.95  16.76  13.17   18.33   12.12
  ======================================= ====== ====== ======= ======= ======

  The CI run of commit 6036aa8 on a clean clone (2026-12-23 from 18:03) read the same figures to
  the digits given, and the supply jitter of 5.25 ps pp at ss_cold. The worst sample is ss_cold's sample 4 at 0.6 V (-18.33 ps, 1.7 ps inside the limit), and
  ss_hot's sample 5 at 0.4 V reads 16.76 ps. The margin at ss_cold rests on the draw as much as on
  the design, as the failure note on the mismatch spread found for tt.

  The new sizes raise the model's supply jitter at ss_cold, a row that was already missed, from
  5.07 to 5.25 ps pp (model bench, ``signoff sim signoff/towlok.toml model --corner ss_cold``, the
  landed detector in a clean clone and the new one, 2026-12-23 from 16:50). The pump's offset
  under the ripple moves from -0.104 to -0.116 ns/V in phase (quadrature +0.202 to +0.208), and
  the pump's part from 3.06 to 3.20 ps pp. At ff_hot the bandwidth and peaking read 2.54 MHz and
  1.63 dB, as before. Hand runs of the model's pump ripple deck, with the model's other parts taken
  from the ss_cold run, trace the rise to the wider ``up`` first inverter: 1.45 times more width
  there moves the in-phase part by a further -0.029 ns/V. Every size found that brings the figure
  back also moves ss_cold's zero towards fb early, where sample 4 binds:

  ========================================================= ============ ====================
  change on top of the adopted sizes                        supply (ps)  ss_cold zero (ps)
  ========================================================= ============ ====================
  none                                                      5.25         -4.18, -3.92
  ``up`` output inverter 1.5 times, ``dn`` 0.7 times        5.09         -5.04, -4.82
  ``upb`` inverter 0.85 times, ``dn`` output inverter 0.6   4.99         -8.75, -8.79
  ``upb`` inverter 0.75 times                               4.90         -15.55, -15.19
  ``dnb`` inverter 1.5 times                                5.11         -16.92, -16.51
  ========================================================= ============ ====================

  (zero with nominal devices at vctrl 0.4 and 0.8 V). The second row would leave sample 4 about
  0.8 ps inside the limit and still reads above 5.07 ps pp, and the others miss the mismatch row,
  so none was adopted, and the supply row's growth stays open in ``signoff/pending``. With the
  ``dn`` first inverter at 0.7 times as well, the model's alignment deck found no operating point.

  ``benches/pump_alone.sp`` keeps its drive stages alike on both sides, so the pump-alone row
  judges the pump without the detector's trim. With the trimmed sizes in those stages it read
  14.37 ps at ff_cold against 12.66 ps, and its ideal-pump tests read the drive's own 1.67 ps
  skew on top of their known leaks.

Run
  Hand runs in ``build/i34/`` of the working copy, 2026-12-23 from 15:12 to 16:40: sign-off runs
  ``base`` (ss_hot and ff_cold) and ``base2`` (tt, ss_cold, ff_hot) of the landed design, the
  scaled models in ``lib/``, the tools ``hand.py`` (one run with chosen groups on),
  ``groups.sh``, ``vary.py`` (netlist variants) and ``batch.sh``, group runs in ``g/`` and the
  attempts in ``v/``. The schematic's run is ``build/i34/g1``, its model bench
  ``build/i34/model_ss_cold`` and ``model_ff_hot``, and the landed detector's model bench
  ``/tmp/wL/m_ss_cold``. The supply jitter probes are ``tools/ripple_pump.py`` runs in ``rp/``
  (2026-12-23 from 17:00 to 17:55).
