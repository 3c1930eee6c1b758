Up cascode gate from a coded branch
===================================

Block
  ``cp``, up output stack and replica (``MPSW``, ``MPDUMP``, ``MPREPS``, and the gate of
  ``MPOUTC``, ``MPDUMPC`` and ``MPREPC``), and the error amplifier (``MNINN``, ``MPLD1``,
  ``MPLD2``, ``MNLD1``, ``MNLD2``).

Symptom
  The up cascodes take their gate from ``pcas``, which is ``vpc`` less the fixed 9.4 uA of
  ``MNM`` in ``RP`` at every code (design review E9). At code 15 the cascode then needs most of
  the up stack, ``MPOUT`` keeps a few tens of mV, and the amplifier drives ``vpg`` to its rail.
  On the committed schematic the bench ``pump_match`` reads 7.72 % at tt, code 15, vcp 0.8 V, and
  ``cp_loopgain`` reads 29.4 and 8.2 dB at 0.4 and 0.6 V and finds no unity crossing at 0.8 V
  (``build/eval_base``). Hand operating points of the same netlist put the up current at code 15
  and 0.8 V 27.2 % short at ss_hot, 26.6 % at ss_cold, 7.0 % at ff_hot and 39.2 % at ss, bcs
  passives, 1.14 V and 125 C (ss_bcs_hot), where code 8 is also 6.6 % short.

Cause
  Two limits stack up. The fixed gate caps the current that the cascode can pass into vcp 0.8 V,
  so the gate must fall with the code and the corner. Once it falls, the amplifier's output is the
  next limit. At vcp 0.8 V the PMOS input pair is off, and the NMOS pair's drain is ``vpg`` itself,
  so ``vpg`` cannot go below the pair's tail node (about 0.42 V at ss_bcs_hot) plus a saturation
  voltage. Below about 0.55 V the pair runs in triode and the amplifier's gain collapses.

Attempts
  Every variant keeps ``pcas`` for the reference cascode ``MPCC`` and gives the output, dump
  and replica cascodes a new gate ``pcasu``, made by a branch that carries Icp/24: ``MNCB``
  (two units of ``MNOUT``, gate ``nd``) pulls ``pcasu`` down through a diode copy of the up
  cascode ``MPCBD`` (l = 0.13 um) and a held-on copy of the up switch ``MPCBS`` (0.33 um by
  0.13 um, ``MPSW``/24) from vdd. The diode is narrower than ``MPOUTC``/24 (6.4 um), so its
  source-gate voltage exceeds the cascode's by about one overdrive, and ``MPOUT`` keeps that much
  above the switch drop. A copy of the mirror on ``vpg`` in the branch was rejected on paper: with
  its current forced by ``MNCB``, its drain voltage and therefore the output current would follow
  ``MNCB`` instead of ``vpg``, and the amplifier would lose control of the up current.

  The figures are the worst of each corner over vcp 0.4, 0.6 and 0.8 V: current mismatch (%), DC
  loop gain (dB) and phase margin (degrees) at codes 8 and 15, and the static phase error (ps,
  nominal devices, code 8). The targets are 2 %, 30 dB, 45 degrees and 20 ps.

  1. Coded gate alone, diode 1.6 um (four times the cascode's density). Code 15 comes within
     0.56 % except at ss_hot (2.47 %) and ss_bcs_hot (8.39 %). The gate falls to 0.12 V at ss_hot
     and 0.06 V at ss_bcs_hot, and there the amplifier stops at ``vpg`` 0.40 V with its NMOS
     pair in triode. A diode of 1.0 um raised the gain at ss_bcs_hot, code 8, 0.8 V from 24.3 to
     26.1 dB, and one of 2.4 um lowered it to 20.2 dB, with code 15 unchanged in both.
  2. As 1, with the amplifier's NMOS half made a mirror-output stage: ``MNINN`` drains into its own
     diode ``MPLD3``, which ``MPLD4`` mirrors into the diode ``MNLD3``, and ``MNLD4`` pulls
     ``vpg`` down, so ``vpg`` can reach about 0.1 V with gain. With the new loads at 0.52 um
     (then 1 um) the amplifier's offset rose to 10 to 15 mV, because the output and the diodes sit
     at different drain voltages, and ff_hot read 2.20 % at code 15. Step 3 was not run.
  3. As 2, with all eight load devices 2 um long (``MPLD1`` to ``MPLD4`` 8 um, ``MNLD1`` to
     ``MNLD4`` 4 um). Every row is met except the DC loop gain at ss_bcs_hot, code 15, vcp 0.8 V.
  4. As 3, with the diode 3.2 um, so that the code 8 gate stays nearer the committed ``pcas``.
     The static phase error at the hot corners and 0.8 V returns near the committed pump's, but tt
     moves from 1.4 to 7.1 ps and the margin at ss_cold, code 8, falls to 52.1 degrees.
  5. As 3, with the up switches twice as wide: ``MPSW`` and ``MPDUMP`` 16 um, ``MPREPS`` 8 um and
     the switch copy ``MPCBS`` 0.67 um. Every row is met at the five corners and ss_bcs_hot, and
     the mismatch run at tt stays inside 20 ps. Note that this borrows the wider switch of design
     review E9's second fix, because the coded gate alone cannot close ss_bcs_hot (see Status).

  ==========  ================  ================  ================  =========  ======
  variant,    mismatch 8 / 15   DC gain 8 / 15    margin 8 / 15     static     tt, 10
  corner      (%)               (dB)              (degrees)         error      samples
  ==========  ================  ================  ================  =========  ======
  committed
  tt          0.08 / 7.72       43.95 / none      79.1 / none       3.21       --
  ss_hot      1.27 / 27.20      14.57 / none      57.0 / none       8.19       --
  ff_cold     0.12 / 0.35       53.25 / 29.36     59.9 / 53.0       3.95       --
  ss_cold     0.49 / 26.59      29.34 / none      56.3 / none       6.26       --
  ff_hot      0.42 / 7.04       32.59 / 0.72      85.8 / 58.1       5.03       --
  ss_bcs_hot  6.57 / 39.16      0.18 / none       32.0 / none       10.48      --
  1
  tt          0.08 / 0.15       48.46 / 41.68     79.7 / 74.0       1.70       --
  ss_hot      0.22 / 2.47       34.69 / 15.19     96.1 / 80.5       12.48      --
  ff_cold     0.12 / 0.14       55.49 / 51.68     66.3 / 64.5       2.46       --
  ss_cold     0.20 / 0.56       43.31 / 33.67     89.4 / 89.9       9.45       --
  ff_hot      0.48 / 0.37       38.73 / 28.50     84.5 / 73.1       12.60      --
  ss_bcs_hot  0.75 / 8.39       24.25 / 1.02      90.0 / 99.9       15.49      --
  2
  tt          0.24 / 0.36       55.65 / 48.26     78.8 / 72.9       --         --
  ss_hot      0.49 / 1.14       43.53 / 28.36     95.0 / 79.9       --         --
  ff_cold     0.22 / 0.31       60.74 / 56.90     65.9 / 63.3       --         --
  ss_cold     0.09 / 0.06       51.44 / 41.78     88.7 / 89.2       --         --
  ff_hot      0.93 / 2.20       40.18 / 37.83     84.4 / 73.3       --         --
  ss_bcs_hot  0.60 / 0.27       35.47 / 16.08     88.3 / 98.5       --         --
  3
  tt          0.21 / 0.32       58.25 / 50.87     85.6 / 79.6       1.43       6.91
  ss_hot      0.43 / 1.08       46.46 / 31.09     91.6 / 86.4       11.28      --
  ff_cold     0.21 / 0.29       61.94 / 58.27     74.4 / 70.6       2.55       --
  ss_cold     0.09 / 0.08       53.92 / 44.10     87.9 / 90.3       9.33       --
  ff_hot      0.75 / 1.82       40.36 / 40.83     91.1 / 80.2       11.69      --
  ss_bcs_hot  0.54 / 0.28       38.33 / 18.28     83.0 / 94.8       13.22      --
  4
  tt          0.23 / 0.27       49.31 / 47.00     66.4 / 87.3       7.06       --
  ss_hot      0.30 / 1.04       41.37 / 30.87     65.0 / 88.1       4.49       --
  ff_cold     0.28 / 0.33       54.13 / 53.09     79.3 / 79.6       8.05       --
  ss_cold     0.09 / 0.07       43.12 / 38.98     52.1 / 68.4       7.96       --
  ff_hot      0.68 / 1.82       38.70 / 40.74     84.3 / 80.5       3.65       --
  ss_bcs_hot  0.27 / 0.27       35.41 / 18.20     57.7 / 94.1       8.69       --
  5
  tt          0.21 / 0.26       60.25 / 56.90     80.2 / 74.6       2.60       8.99
  ss_hot      0.32 / 0.72       53.12 / 46.00     90.6 / 77.3       5.43       --
  ff_cold     0.21 / 0.30       62.31 / 58.73     71.3 / 68.3       5.74       --
  ss_cold     0.10 / 0.09       57.03 / 53.65     80.1 / 74.8       11.99      --
  ff_hot      0.70 / 1.08       40.74 / 44.54     88.3 / 77.7       6.61       --
  ss_bcs_hot  0.32 / 0.81       49.68 / 41.35     94.1 / 79.7       10.74      --
  ==========  ================  ================  ================  =========  ======

  "none" means that ``cp_loopgain`` found no unity crossing at one of the three vcp levels,
  so the loop gain there was below 0 dB.

  The headroom deck (``benches/cp_headroom.sp``, corner's supply and 1.14 V, codes 8 and 15, vcp
  0.4 and 0.8 V) shows that the coded gate shares the up stack between mirror and cascode instead
  of starving the mirror. Margins are in mV, the worst of each corner, for variant 5 (variant 3
  in parentheses for the up devices).

  ==========  ===========  ===========  ===========  ===========  =====  ======  ===============
  corner      MPOUT        MPOUTC       MPREP        MPREPC       MNREP  MNREPC  code 15 short %
  ==========  ===========  ===========  ===========  ===========  =====  ======  ===============
  tt          -102 (-129)  -32 (-109)   -103 (-130)  -38 (-113)   -95    94      0.28
  ss_hot      -128 (-196)  -146 (-228)  -128 (-197)  -152 (-233)  -162   48      0.72
  ff_cold     -82 (-89)    4 (-62)      -82 (-89)    -2 (-67)     -80    133     0.30
  ss_cold     -110 (-151)  40 (-34)     -110 (-151)  38 (-35)     -56    106     0.09
  ff_hot      -101 (-110)  -221 (-310)  -102 (-112)  -230 (-320)  -209   87      1.09
  ss_bcs_hot  -141 (-354)  -237 (-266)  -141 (-354)  -241 (-266)  -228   24      0.82
  ==========  ===========  ===========  ===========  ===========  =====  ======  ===============

  The down stack is unchanged (``MNOUT`` and ``MNOUTC`` read as in "Pump headroom"). The down
  replica cascode ``MNREPC`` is now in saturation at every corner, because rep is held at vcp.

Status
  Closed by variant 5, in the schematic and in the layout ("Charge pump layout", where the
  extraction is compared with the schematic). The coded gate alone (variant 3) meets every row except
  the amplifier's DC loop gain at ss_bcs_hot, code 15, vcp 0.8 V, which reads 18.28 dB against 30
  with the current match there at 0.02 %. At that point the 8 um up switch takes 0.26 V of the
  0.34 V, and the rest of the stack runs in triode whatever its gate. With ``pcasu`` replaced by a
  fixed source in a netlist copy of variant 3, the gain read 18.96, 16.08 and below 0 dB for a gate
  at 0, 0.15 and 0.25 V, and loads 4 um long raised it only to 19.91 dB. The 16 um switch of
  variant 5 leaves the stack the room that the gate needs, and that point reads 41.35 dB. Attempt 1
  of "Up mirror out of drain voltage at code 15" paired the wider switch with a gate lowered at
  every code and lost the static phase error. Here the gate falls only with the code, and the worst
  nominal figure is 11.99 ps (ss_cold, 0.6 V) against 10.48 ps for the committed pump.

  Note these effects of variant 5 before you draw it.

  * The amplifier holds rep 2 to 23 mV above vcp in the loop-gain bench, largest at ff_hot and
    vcp 0.4 V (within 4 mV at tt, code 8, before). Its output and its diodes sit at different drain voltages. The
    current match absorbs it (at most 1.08 %).
  * ``vpg`` runs from 0.46 V (ss_cold, code 15, 0.8 V) to 0.73 V (ff_cold, code 8, 0.4 V), and the
    amplifier could pull it to about 0.1 V.
  * The code 8 current of ``pump_match`` at tt is unchanged (288.9 to 296.9 uA down), and the
    bench's charge slope at tt is 1.4 to 2.8 % above the committed pump's (327.7, 335.7 and 345.0
    uA at vctrl 0.4, 0.6 and 0.8 V).
  * The pump draws 814 uA at tt and 920 uA at ff_cold, code 8 (789 and 892 uA before). The coded
    branch takes Icp/24 and the amplifier's new mirror branch about 4 uA.
  * The detector now drives up switches twice as wide. The pump bench includes the detector, so
    its figures carry that load.
  * The layout has none of the new devices. The switches and the amplifier's loads (2 um long in
    the schematic, 0.52 um in the drawing) must be redrawn, and the extraction's joined devices
    checked against the new names (``MNCB``, ``MPCBS``, ``MPCBD``, ``MPLD3``, ``MPLD4``,
    ``MNLD3``, ``MNLD4``).

Run
  Hand runs in ``build/hand/`` of the working copy, 2026-12-22 from 05:27. The variants are
  netlist copies (``cp_v1``, ``cp_a16L``, ``cp_b2``, ``cp_c32`` and ``cp_w16.spice`` for variants
  1 to 5, ``cp_q10``, ``cp_q24``, ``cp_b4`` and ``cp_f*.spice`` for the probes), made by ``mk.py``
  and ``sed``. ``sig.sh`` runs ``signoff sim`` with a copy of the configuration whose schematic
  library holds the copy (``sig_VARIANT_*``), ``op.py`` gives the operating points, and ``hr.py``
  runs the headroom deck (``runs/hr_*``). Variants 3 and 5 were then drawn in ``xschem/cp.sch``
  by ``draw_b2.py`` and ``draw_w16.py`` and run with the commands of the comparison:
  ``build/eval_b2``, ``build/evalx_b2``, ``build/spe_b2``, ``build/spex_b2`` and ``build/mc_b2``
  for variant 3, and the same names ending in ``w16`` for variant 5. Their nominal figures agree
  with the hand runs to the last digit. The committed schematic's runs are ``build/eval_base``
  and ``build/spe_base`` (tt) and ``build/hand/sig_base_*`` (every corner).
