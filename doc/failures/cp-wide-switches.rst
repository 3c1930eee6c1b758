Wider pump switches for code 15
===============================

Block
  ``cp``, up switches (``MPSW``, ``MPDUMP``, ``MPREPS``), down switches (``MNSW``, ``MNDUMP``,
  ``MNREPS``, ``MNDNS``) and the amplifier's NMOS input pair (``MNINP``, ``MNINN``). The detector
  and the up cascode gate ``pcas`` are unchanged.

Symptom
  Design review E9 and E10. On the committed schematic (``build/eval_base``, ``build/evalx_base``)
  the up current at code 15 falls short of the down current by up to 7.72 % at tt, 27.20 % at
  ss_hot, 26.59 % at ss_cold and 39.16 % at ss_bcs_hot, all at vctrl 0.8 V. The amplifier's loop
  has no unity crossing at code 15 and 0.8 V at tt, ss_hot, ss_cold and ss_bcs_hot, its DC loop
  gain is 0.72 dB there at ff_hot, and at ss_bcs_hot it is 0.18 dB at code 8 and 0.8 V.

Cause
  At 430 uA the 8 um up switch drops 0.15 V (0.21 V at ss_hot), which leaves the mirror a few
  tens of mV of the 0.34 V stack at vcp 0.8 V and 1.14 V. A wider switch gives that back, but it
  moves the static phase error. The charge that a switch and the floating cascode source behind
  it exchange with vcp each cycle grows with the switch's width, so a wider up side alone carries
  less charge into vcp per cycle than the down side. Once the stack has room, a second limit
  appears. At 125 C and code 15, vpg settles near 0.42 to 0.47 V with vcp at 0.8 V. The common
  source of the 4u/0.26u NMOS input pair sits only one small Vgs below vcp, so the pair runs in
  triode there. Its output conductance then loads vpg and the amplifier's gain falls, so the DC
  loop gain stays below 30 dB at ss_bcs_hot.

Attempts
  Every variant was drawn in the schematic and run through the pump's match and amplifier loop
  benches at the five corners and ss_bcs_hot, and through the pump bench with nominal devices.
  The worst figure of each variant is given here. Current match and loop gain are taken over codes 8
  and 15 and vctrl 0.4 to 0.8 V.

  ==============  ==========  ===========  ===========  ============  ==============
  variant         match 8, %  match 15, %  DC gain, dB  margin, deg   static error
  ==============  ==========  ===========  ===========  ============  ==============
  committed       6.57        39.16        no crossing  32.02         3.21 ps (tt)
  1, up 32 um     0.50        2.01         16.83        50.32         28.65 ps
  2, + down       no op       0.49         34.65        48.32         12.65 ps
  3, 2 less amp   0.30        0.77         26.58        45.20         not run
  4, adopted      0.49        0.47         34.17        48.26         12.67 ps
  5, 4 + MNDNS    0.48        0.62         25.49        47.31         13.33 ps
  ==============  ==========  ===========  ===========  ============  ==============

  A first sizing run with the up switches at 16 um (``MPSW``, ``MPDUMP`` 4u by 4, ``MPREPS`` 4u
  by 2) still left code 15 8.31 % short at ss_bcs_hot and its loop gain at 2.07 dB, so the
  variants start at 32 um.

  1. Up switches four times as wide: ``MPSW`` and ``MPDUMP`` 4u by 8, ``MPREPS`` 4u by 4. Code 15
     came within 2.01 %, but its loop gain at 0.8 V was 16.83 dB at ss_bcs_hot and 24.08 dB at
     ss_hot. Against the committed pump (3.15, 2.41 and 3.21 ps at tt, and in hand runs 8.19, 7.09
     and 1.23 ps at ss_hot, -6.26, -5.54 and -3.47 ps at ss_cold, 4.49, 2.90 and -10.48 ps at
     ss_bcs_hot, vctrl 0.4, 0.6 and 0.8 V), the pump bench moved by -9 to -28 ps and read
     -11.38 ps at tt, -21.94 ps at ss_hot, -28.27 ps at ss_cold and -28.65 ps at ss_bcs_hot
     (signed, fb late positive).

     Hand runs on netlist copies, with the pump bench at tt, ss_hot, ss_cold and ss_bcs_hot, then
     sorted out what restores the balance. The down switches four times as wide (with ``MNREPS``
     and ``MNDNS`` scaled, and the input pair of variant 2) moved the error by +5 to +13 ps.
     Two-finger units with shared drains for every switch moved it by a further +2 to +3 ps. The
     down switches six times as wide brought tt to 5.4, 0.8 and -2.6 ps. Doubling the detector's
     ``dn`` and ``dnb`` output inverters moved it by -31 to -40 ps at tt and ss_bcs_hot, so the
     detector was left as it is. One of these hand runs (ss_cold, 0.4 V) found no operating
     point, the solver failure of design review E14.
  2. As 1 in two-finger units (``MPSW``, ``MPDUMP`` 8u, ng 2, by 4, ``MPREPS`` 8u, ng 2, by 2),
     with ``MNSW`` and ``MNDUMP`` at 24 um (6u, ng 2, by 4), ``MNREPS`` at 12 um, ``MNDNS`` at 2 um
     (``MNSW``/12), and the NMOS input pair at 0.5u/2u. Every row was met except one: at ff_hot,
     code 8 and 0.8 V the operating point with the down switch on did not converge, and the bench
     printed -200 %.
  3. As 2 with the committed input pair. The loop gain at ss_bcs_hot, code 15 and 0.8 V fell to
     26.58 dB, and the margin at ff_cold to 45.20 degrees. Cutting the NMOS tail to one unit or
     lengthening the NMOS loads instead read 24.86 and 26.73 dB there (hand runs).
  4. As 2 with the input pair at 0.5u/1.5u. Every target was met (table below).
  5. As 4 with ``MNDNS`` at 0.66 um, which brings the code 8 current back to within 2.7 % of the
     committed pump's at every corner (hand runs). Code 15 rises with it, and its loop gain at
     ss_bcs_hot and 0.8 V fell to 25.49 dB.

  Variant 4 at each corner, worst over codes and vctrl. The static error is the largest magnitude
  over vctrl 0.4, 0.6 and 0.8 V with nominal devices.

  ==========  ==========  ===========  ===========  ============  ============
  corner      match 8, %  match 15, %  DC gain, dB  margin, deg   static error
  ==========  ==========  ===========  ===========  ============  ============
  tt          0.12        0.14         53.52        54.96         5.41 ps
  ss_hot      0.16        0.16         40.76        68.08         6.98 ps
  ff_cold     0.14        0.17         58.62        48.26         4.92 ps
  ss_cold     0.07        0.22         45.88        54.11         10.95 ps
  ff_hot      0.49        0.47         42.72        68.01         9.91 ps
  ss_bcs_hot  0.13        0.15         34.17        73.11         12.67 ps
  ==========  ==========  ===========  ===========  ============  ============

  The mismatch run at tt (10 samples, schematic) read 0.19 to 11.04 ps, the largest at vctrl 0.4 V
  in sample 8 (sigma 3.9, 2.1 and 3.4 ps at 0.4, 0.6 and 0.8 V).

  The headroom deck (device names unchanged) gives these margins in mV for the committed pump and
  variant 4, each the smallest over the points of that corner, with the shortfall of code 15.

  =====================  ======  ======  ======  ======  ======  ======  ======  ======  ===============
  pump, corner           MPOUT   MPOUTC  MPREP   MPREPC  MNOUT   MNOUTC  MNREP   MNREPC  code 15 short %
  =====================  ======  ======  ======  ======  ======  ======  ======  ======  ===============
  committed, tt          -478    34      -476    41      -95     85      -96     80      12.99
  committed, ss_hot      -584    7       -581    39      -162    38      -167    -96     23.94
  committed, ss_bcs_hot  -614    -6      -612    103     -228    15      -235    -159    32.74
  4, tt                  -113    33      -113    30      -1      85      -1      93      0.14
  4, ss_hot              -164    5       -164    -1      -27     36      -26     45      0.20
  4, ff_cold             -90     59      -90     57      5       124     5       132     0.14
  4, ss_cold             -118    93      -118    96      38      100     38      103     0.22
  4, ff_hot              -134    -28     -134    -39     -66     62      -65     93      0.74
  4, ss_bcs_hot          -196    -7      -196    -11     -24     13      -24     21      0.16
  =====================  ======  ======  ======  ======  ======  ======  ======  ======  ===============

  The up mirror stays in triode, as the saturation floor of "Pump headroom" predicts, but the
  amplifier now holds rep at vcp with at least 34 dB of loop gain. Code 0, run once on variant 4 through
  the same two benches at the six corners, kept the currents within 0.77 %, the loop gain at
  43.23 dB or more and the margin at 61.51 degrees or more.

Status
  Variant 4 met every target on the schematic, but it is not the committed pump. The pump takes
  the up cascode gate from a coded branch with 16 um up switches (failure note "Up cascode gate
  from a coded branch"), which met the same targets with more margin: at least 40.7 dB of loop
  gain against 34.17, at least 68.3 degrees of margin against 48.26, and 8.99 ps in the mismatch
  run at tt against 11.04. Variant 4 also lowered the code 8 current at the hot corners (258.0 uA
  at ss_hot, -5.8 %, 298.3 uA at ff_hot, -7.2 %, at vctrl 0.6 V) and moved rep up to 31.9 mV above
  vcp with its long NMOS input pair. Its pump drew 0.780 mA at tt and code 8 (0.812 mA before).
  Note that the detector's output inverters are a sensitive trim of the static error: doubling
  the dn and dnb inverters moved it by -31 to -40 ps in hand runs.

Run
  ``signoff sim`` runs on the schematic of 2026-12-22 from 05:26, each in its own folder of
  ``build/`` in the working copy: ``eval_NAME`` and ``evalx_NAME`` (``pump_match`` and
  ``cp_loopgain`` through ``signoff/towlok.toml`` at the five corners and
  ``crossings/crossings.toml`` at ss_bcs_hot), ``spe_NAME`` and ``spex_NAME`` (``pump``, nominal
  devices), and ``mc_v4`` (``pump`` at tt, 10 samples, 2 cores, about 9 minutes). NAME is
  ``base`` for the committed pump, ``s16`` for the first sizing run, and ``s32``, ``v2``, ``v3``,
  ``v4`` and ``v5`` for the variants, with ``eval_v4_code0`` and ``evalx_v4_code0`` at code 0. The pump bench ran on ``base`` at tt only, and not on
  ``s16`` and ``v3``. The hand runs are in ``build/hand/``: the headroom deck as
  ``hr_NAME_CORNER``, the netlist copies of the pump and loop benches as ``scout/TAG``, made by
  ``scout.py``, with ``base`` for the committed pump at the slow corners, ``d4``, ``d4g``, ``e1``
  and ``e2`` for the balance runs, ``b0`` to ``b2``, ``c1`` to ``c3``, ``t1`` and ``t2`` for the
  input pair, and ``n1`` and ``n2`` for ``MNDNS``.
