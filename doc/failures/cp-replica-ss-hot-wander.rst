Replica loop of the pump wanders at ss_hot
==========================================

Block
  ``cp``, the error amplifier that holds the replica branch at vcp through ``vpg``, with the
  Miller capacitor ``XCC`` from ``vpg`` to ``rep``.

Symptom
  In the spur bench's lock run at ss_hot the averages of vctrl over each reference cycle swing
  about 6 mV pp at 35 to 44 MHz, and fb follows with a phase offset that moves between 1.1 and
  3.7 ps. The swing grows from 2.3 mV pp (window ending at 200 ns) to 5.9 mV pp (400 ns) and
  then stays. tt and ff_cold show none (vctrl's cycle averages hold within a few uV). On the
  extracted pump the bench prints ``vctrl_wander_uvpp`` = 7556 at ss_hot, against 6 and 3 at
  tt and ff_cold. The loop bench's settling run at ss_hot shows the same swing, 7.4 mV pp over
  25 cycles, so it predates the spur bench.

  The reference spur row is not affected, because the Hann-windowed DFT keeps the swing out of
  the 250 MHz bins. The harmonics read within 0.4 % and the swing within 1.3 % between 20 ps
  and 5 ps time steps, so neither is numerical.

Cause
  The replica loop had no phase margin at ss_hot. The amplifier drives ``vpg``, and ``MPREP``
  turns ``vpg`` into current at ``rep`` through ``MPREPS`` and ``MPREPC``. ``MPREP`` and
  ``MPOUT`` run in triode at every corner (60 to 125 mV from source to drain against a
  saturation voltage of 180 to 280 mV), so this second stage has little transconductance, least
  at ss_hot. ``XCC`` alone then put the Miller zero in the right half plane, near 25 MHz by the
  phase it costs, below the unity gain frequency of the loop.

  Broken at ``rep`` with Middlebrook's double injection (ac, vcp held, switches still), the loop
  had a phase margin of -8.5 degrees at ss_hot with vcp at 0.567 V (unity gain at 47 MHz, and
  1.7 dB of gain left where the phase passes -180 degrees), 8 degrees at 0.4 V and 23 degrees at
  0.8 V. tt had 17 to 27 degrees and ff_cold 24 to 34 degrees. The loop is therefore unstable
  in small signal at ss_hot. A run that starts at the operating point has nothing to grow from,
  which is why the run with the detector off stays quiet. A current pulse of 2 uA for 2 ns into
  ``rep`` grows into a 300 mV pp swing of ``vpg`` at ss_hot and dies away within 100 ns at tt.

  Both input pairs stay in saturation at vcp 0.4 and 0.567 V. At 0.8 V and ss_hot the tail of
  the pmos pair has 14 mV left and ``MNINN`` has 84 mV against a saturation voltage of 177 mV,
  so the loop gain falls to 16 dB. That point was stable, and it is left as it is.

Fix
  ``XCC`` grows from 20 x 20 um to 34 x 34 um, and ``XRZ`` (rppd, 0.5 x 10 um, about 5.2 kOhm)
  is placed in series with it on the ``rep`` side, which takes the zero out of the way.
  ``XCG`` (cmim, 20 x 20 um) from ``vpg`` to vdd holds the mirror gate against the switch edges,
  which reach it through the gate-drain capacitance of ``MPOUT``. No DC current flows in any
  of them, and the mirrors, the code bank and the bias are unchanged.

  The phase margin is now 61 degrees or more at ss_hot, 74 or more at tt and 59 or more at
  ff_cold on the schematic, and 62, 72 and 51 degrees or more on the extracted layout, with
  10 dB of gain margin or more (vcp 0.4, 0.567 and 0.8 V, up switch in either state). In the
  held run at ss_hot the cycle averages of ``vpg`` only settle with the bias filters, as at tt.

Run
  The symptom comes from ``signoff sim signoff/towlok.toml spur --corner ss_hot``
  (``build/spur/first/ss_hot``, cp schematic without its estimated wire loads, 2026-12-20 from
  23:46, its trace measured afterwards with ``towlok.spur``), the same bench on the extracted
  pump (``build/spur/ext_ss_hot``, 2026-12-21 from 00:20), and hand copies of the first run's
  lock deck in ``build/spur/diag``: ``open.sp`` and ``open2.sp`` (fb from a 250 MHz source
  through 100 Ohm), ``held.sp`` (vcp held at 0.567 V), ``quiet.sp`` (``held.sp`` with pfd_en
  low) and ``fine.sp`` (the lock run with 5 ps steps). The loop bench's settling run is
  ``build/loop_fallback/final2_ss_hot`` of 2026-12-20, 19:31.

  The cause and the fix come from hand decks on the schematic, 2026-12-21 from 01:10. The loop
  gain is ``build/amp/ac/make.py`` (summaries ``base_summary.txt`` before the fix,
  ``final_summary.txt`` after it and ``ext_summary.txt`` on the extraction of 01:59). The held
  runs are copies of ``held.sp`` in ``build/amp/held`` with the kit's corner models, 600 ns
  long. Before the fix ``vpg`` swung 150.6 mV pp in cycle averages from 140 to 240 ns at ss_hot
  (``build/spur/diag/held.sp``). After it the figure is 280 uV pp at ss_hot
  (``held_final_ss_hot_long``), against 285 uV pp at tt before the fix (``held_base_tt_long``),
  and from 400 to 600 ns it is 13.2 uV pp at ss_hot and 9.5 uV pp at tt once the straight
  drift of the bias filters (71 and 41 uV) is taken out.

  The pump bench on the schematic (``signoff sim signoff/towlok.toml pump --samples 0
  --schematic``, ``build/amp/pump_tt``, ``pump_ss_hot`` and ``pump_ff_cold``) gives a worst
  static phase error of 1.44, 5.32 and 3.28 ps at tt, ss_hot and ff_cold. A copy of the ss_hot
  decks with the pump as it was (``build/amp/base_pump``) gives 5.20 ps.
