Pump without the up output cascode
==================================

Block
  ``cp``, up output stack and replica (``MPOUT``, ``MPSW``, ``MPDUMP``, ``MPREP``, ``MPREPS``),
  the up dump node ``upd`` with its sink and holding amplifier (``MNHS``, ``MNH*``, ``MPH*``,
  ``CH``), the down switches and the error amplifier's output (``MPLD3``, ``MPLD4``).

Symptom
  The up cascode's gate ``pcas`` does not follow the code, so at high current its source sits
  high and ``MPOUT`` is left a few tens of mV. On the committed schematic at tt the up current at
  code 15 is 7.72 % short of the down current at vcp 0.8 V, and the amplifier's loop gain is
  8.2 dB at 0.6 V and -4.01 dB at 0.8 V, where the loop-gain bench finds no unity crossing. Code 8
  is within 0.08 % with 44 to 53 dB, and the static phase error reads +3.15, +2.41 and +3.21 ps at
  vctrl 0.4, 0.6 and 0.8 V (signed, fb late positive).

  This way removes the up output cascode ``MPOUTC`` and, to keep the replica an exact half of
  the output stack, the replica's cascode ``MPREPC``. The up mirror and switch then share the
  whole 0.34 V at vcp 0.8 V and 1.14 V, and the up side has no floating cascode source.

Cause
  Without the cascode, ``upm`` sits at vcp plus the switch drop while the up current goes into
  vcp, and at the dump level while it is dumped. Any difference between the two levels moves
  a charge of ``upm``'s capacitance times the difference into vcp at every turn-on. A pmos dump
  cascode cannot give ``upd`` the level of vcp at 0.4 V, since its gate would have to sit below
  vss. ``MPDUMPC`` is therefore replaced by an nmos sink ``MNHS``, whose gate a complementary
  amplifier (a copy of the error amplifier's pairs, loads and tails) sets so that ``upd`` equals
  vcp. A 1 pF Miller capacitor from that gate to ``upd`` sets the holding loop's bandwidth and
  shuts the sink within a pulse when ``upd`` loses its current, so ``upd`` recovers well within
  the cycle.

  Three effects then decide the figures:

  1. The floating up cascode source returned charge each cycle that balanced the down side's.
     With zero-volt probes in the two output drains (pump bench at vctrl 0.4 V, zero offset,
     fourth cycle), the committed pump carries 48.23 fC up and 47.42 fC down at tt, and
     52.35 fC and 50.81 fC at ff_hot. Without the up cascode the up side carries 45.56 fC and
     45.46 fC, with the down side within 0.8 fC, so the net charge falls by 2.6 fC at tt and
     7.3 fC at ff_hot, and the static phase error moves negative.
  2. At code 15, vcp 0.8 V and 1.14 V the 8 um up switch drops about 0.2 V, so ``MPOUT`` runs in
     triode and needs its gate lower than the amplifier can drive it. With vcp at 0.8 V the
     nmos input pair's tail sits near 0.4 V, and ``MNINN``'s drain on ``vpg`` holds ``vpg``
     above about 0.42 V (ss, bcs, 125 C), while the pmos pair is cut off.
  3. Wider up switches load the detector's output, so its pulse reaches the pump later and the
     up charge falls. Wider down switches load the other output equally and restore the
     balance.

Attempts
  The figures are from the schematic with nominal devices, worst value per corner over codes 8
  and 15 and vctrl 0.4, 0.6 and 0.8 V. The static phase error is signed (fb late positive).
  The current match limit is 2 %, the DC loop gain 30 dB, the phase margin 45 degrees and the
  static phase error 20 ps.

  1. ``MPOUTC``, ``MPREPC`` and ``MPDUMPC`` removed, ``MPSW`` on vcp, ``MPREPS`` on ``rep``, and
     ``upd`` held by ``MNHS`` (10 units of 1u/0.5u) and its amplifier, every other device as
     committed. A first cut with a 77 um sink put its gate at 0.38 V, below the holding
     amplifier's nmos tail at vcp 0.8 V, and left ``upd`` 57 mV below vcp at tt (15.6 ps). With
     the narrower sink:

     ===========  ==========  ===========  =========  ==========
     corner       match (%)   gain (dB)    PM (deg)   SPE (ps)
     ===========  ==========  ===========  =========  ==========
     tt           0.13        42.6         67.4       -9.54
     ss_hot       1.97        18.9         76.0       -13.62
     ff_cold      0.15        51.8         61.7       -8.51
     ss_cold      0.77        36.8         62.6       -10.05
     ff_hot       0.59        29.99        79.3       -15.29
     ss_bcs_hot   6.74        3.4          79.8       -14.82
     ===========  ==========  ===========  =========  ==========

     The loop gain misses at code 15, vcp 0.8 V (effect 2). The mismatch run was not made.

  2. As 1, with the up switches twice as wide (``MPSW`` and ``MPDUMP`` 16 um, ``MPREPS`` 8 um) and
     ``MPOUT`` and ``MPREP`` twice as wide (48 and 24 units):

     ===========  ==========  ===========  =========  ==========
     corner       match (%)   gain (dB)    PM (deg)   SPE (ps)
     ===========  ==========  ===========  =========  ==========
     tt           0.21        51.4         61.0       -16.22
     ss_hot       0.31        42.8         68.3       -12.39
     ff_cold      0.23        55.5         56.4       -16.16
     ss_cold      0.08        51.2         55.3       -9.37
     ff_hot       1.49        35.2         73.0       -22.59
     ss_bcs_hot   0.34        38.9         69.6       -8.77
     ===========  ==========  ===========  =========  ==========

     The static phase error misses at ff_hot, vctrl 0.4 V. On hand decks at ff_hot and 0.4 V the
     wider switches alone read -17.02 ps, the wider mirror alone -18.82 ps, and attempt 1
     -15.29 ps (effects 1 and 3).

  3. Both output cascodes removed (also ``MNOUTC``, ``MNREPC``, ``MNDUMPC``, ``MNDNC`` and the
     ``ibo`` filter), with ``dnd`` held at vcp by a pmos source and its own holding amplifier,
     up sizes as attempt 2. Hand decks only: -19.76 and -13.71 ps at tt, -17.82 and -11.88 ps at
     ff_hot (vctrl 0.4 and 0.8 V), and the charge slope rose to 405 to 460 uA. Ideal sources in
     place of both dump nodes gave the same figures within 0.8 ps, so the error is in the
     switches, not in the holding loops. With ``dnm`` at vcp less the switch drop, the nmos
     switches have only 0.39 V of gate drive at vcp 0.8 V and 1.14 V. Not taken further.

  4. As 1, with the up switches 16 um (``MPREPS`` 8 um), the down switches 12 um (``MNSW`` and
     ``MNDUMP`` 6 units, ``MNREPS`` 6 um, ``MNDNS`` 1 um), ``MPOUT`` as committed, and the error
     amplifier's nmos half folded: ``MNINN`` drains into a pmos diode ``MPLD3`` whose copy
     ``MPLD4`` feeds ``MNLD1``, so ``vpg`` is driven only by the load mirrors and ``MPINN`` and
     can fall below the nmos pair's tail. ``RPCO`` and ``CPCO`` (``pcaso``) are removed with the
     devices they biased. On hand decks at ff_hot and 0.4 V with the 16 um up pair, the down
     switches read -17.02 ps at 4 um (as committed), -12.82 ps at 8 um and -11.10 ps at 12 um.

     ===========  ==========  ===========  =========  ==========
     corner       match (%)   gain (dB)    PM (deg)   SPE (ps)
     ===========  ==========  ===========  =========  ==========
     tt           0.27        58.1         59.1       -5.63
     ss_hot       0.39        49.1         67.5       -4.60
     ff_cold      0.29        61.8         53.6       -8.85
     ss_cold      0.10        56.6         52.9       +7.12
     ff_hot       0.75        44.8         71.9       -12.74
     ss_bcs_hot   0.35        44.7         69.8       -6.26
     ===========  ==========  ===========  =========  ==========

     The mismatch run at tt (10 samples, 30 runs) read 0.24 to 11.58 ps, at most 8.40, 11.58
     and 11.48 ps at vctrl 0.4, 0.6 and 0.8 V (sigma 2.96, 3.96 and 4.15 ps).

  The headroom deck, adapted for attempt 4 (``MNHS`` in place of ``MPOUTC``, judged while the up
  current is dumped), gives these smallest margins (mV) over its 8 points:

  ===========  =====  =====  =====  =====  ======  ======  ===============
  corner       MPOUT  MPREP  MNHS   MNOUT  MNOUTC  MNREPC  code 15 short %
  ===========  =====  =====  =====  =====  ======  ======  ===============
  tt           36     32     92     -18    85      92      0.31
  ss_hot       -17    -20    28     -48    37      44      0.39
  ff_cold      75     70     124    -10    124     132     0.31
  ss_cold      50     50     150    20     101     103     0.07
  ff_hot       6      -3     4      -87    63      89      0.75
  ss_bcs_hot   -59    -61    2      -51    14      19      0.35
  ===========  =====  =====  =====  =====  ======  ======  ===============

  The up mirror was 354 to 569 mV short on the committed pump. The up switch drops 0.06 to
  0.15 V at vcp 0.8 V and 0.24 to 0.42 V at 0.4 V, where the pmos switch has little gate drive
  but the stack has room. ``vpg`` stays between 0.51 and 0.75 V, and ``upd`` within 24 mV of vcp
  (ss_bcs_hot, code 15, 0.4 V, where ``MNHS``'s gate reaches 0.79 V and its amplifier's output
  nears the top of its range).

Status
  Attempt 4 met every target of the three steps on the schematic, but it is not the committed
  pump. The pump takes the up cascode gate from a coded branch with 16 um up switches (failure
  note "Up cascode gate from a coded branch"), which met the same targets with more margin:
  at least 40.7 dB of loop gain against 44.7, at least 68.3 degrees of margin against 52.9,
  8.99 ps in the mismatch run at tt against 11.58, and no second regulating loop. This way's
  holding amplifier for ``upd`` is a loop of its own that no row would judge, and how ``upd``
  recovers after long one-sided pulses in acquisition was not run. With the down mirrors out of
  deep triode the down current at tt read 284 to 291 uA at code 8 (289 to 297 uA before), and
  the pump's supply current at tt, code 8 and vcp 0.6 V was 791 uA (812 uA before).

Run
  A working copy, 2026-12-22 from 05:27. The committed pump at tt:
  ``build/eval_base`` (``pump_match`` and ``cp_loopgain``) and ``build/spe_base`` (``pump``).
  Attempts 1, 2 and 4 were drawn in the schematic and run with ``signoff sim
  signoff/towlok.toml pump --corner tt,ss_hot,ff_cold,ss_cold,ff_hot --schematic --samples 0``
  (``build/spe_v1``, ``build/spe_v2``, ``build/spe_v4``), ``signoff sim crossings/crossings.toml
  pump --corner ss_bcs_hot`` (``build/spex_*``), ``signoff sim signoff/towlok.toml pump_match
  cp_loopgain --corner tt,ss_hot,ff_cold,ss_cold,ff_hot --schematic --at code=8,15``
  (``build/eval_*``) and the same two benches through ``crossings/crossings.toml`` at ss_bcs_hot
  (``build/evalx_*``). The mismatch run of attempt 4 is ``build/mc_v4`` (``--samples 10``,
  about 10 minutes on two cores). The headroom deck ran from a hand configuration
  (``build/hand/hr.toml``, ``build/hand/cp_headroom_p2.sp``) into ``build/hr_v4`` and
  ``build/hrx_v4``. Attempt 3 and the single-point comparisons are hand decks in
  ``build/hand/hb`` and ``build/hand/probe`` on netlists made by ``build/hand/v3.py``, and the
  loop-gain sweeps of sizes are in ``build/hand/lg``.
