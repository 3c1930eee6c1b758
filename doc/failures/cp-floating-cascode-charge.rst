Charge of the floating cascode sources
======================================

Block
  ``cp``, output stacks (``MPSW``, ``MPOUTC``, ``MNSW``, ``MNOUTC``) and their dump copies.

Symptom
  Design review E4 gives 21.8 ps at ss_cold and 23.9 ps at ss_bcs for the pump bench at vctrl
  0.6 V with nominal devices, and 8.4 and 9.9 ps for the pump alone with ideal pulses. The
  committed schematic no longer gives those figures. The pump bench
  (``signoff sim crossings/crossings.toml pump --schematic``) read 8.13, 8.06 and 8.67 ps at
  ss_bcs (vctrl 0.4, 0.6 and 0.8 V), 1.28, 0.43 and 5.88 ps at ff_hot_low and 5.93, 2.82 and
  0.92 ps at ff_wcs. At ss_cold it read
  13.32 ps at 0.4 V and found no operating point at 0.6 and 0.8 V. The pump alone
  (``benches/pump_alone.sp`` as a hand deck, vctrl 0.6 V) read 9.37 ps at tt, 4.79 ps at ss_bcs
  and 1.35 ps at ss_cold.

  The missing operating point at ss_cold is not in the pump. A copy of the bench deck with the
  pump taken out (``ib_cp`` on a diode load) fails the same way. It is the failure of design
  review E8, which the bias cell's note covers. To get figures at ss_cold, the hand runs below add
  ``rshunt=1e12`` to the bench's options. Note that this aid moves the result, because the
  operating point it finds has fb at 1.137 V instead of 0.010 V (found with 100 gmin steps). At
  ss_bcs it reads 7.41, 6.40 and 6.11 ps against 8.13, 8.06 and 8.67 ps without it. The ss_cold
  figures below therefore compare designs with each other and are not sign-off figures.

Cause
  With its switch off, an output cascode's source floats. At turn-on the switch pulls it to the
  level that carries the full current (``upo`` from 0.857 to 1.028 V, ``dno`` from 0.409 to
  0.210 V at ss_bcs). That charge is taken from the mirror, at the expense of the dump. After
  turn-off the cascode returns it to vcp in weak inversion over the rest of the cycle, and it
  still carries 1.2 uA (up) and 1.0 uA (down) at the end of the 4 ns cycle. Each side therefore
  adds its own fixed charge per cycle, and the two sides' charges differ.

  The mechanism was confirmed with a probed run: zero-volt sources in series with the drains of
  ``MPOUTC``, ``MNOUTC``, ``MPSW`` and ``MNSW`` in a copy of the netlist, driven by the ideal
  pulses of ``pump_alone.sp`` at zero offset (vctrl 0.6 V, third cycle). The on phase is the
  0.8 ns around the pulse, and the off phase is the rest of the cycle.

  =========  ============  ============  ===========  ============  ============  ===========
  corner     down, on      down, off     down switch  up, on        up, off       up switch
             (fC)          (fC)          (fC)         (fC)          (fC)          (fC)
  =========  ============  ============  ===========  ============  ============  ===========
  tt         41.8          5.4           47.1         39.9          9.8           49.5
  ss_bcs     47.5          5.4           52.8         44.9          9.6           54.4
  ss_cold    37.0          4.4           41.4         33.9          7.9           41.7
  =========  ============  ============  ===========  ============  ============  ===========

  Each cascode passes, over the cycle, the charge of its switch, and the off-phase part (the
  returned charge) is 3.5 to 4.4 fC larger on the up side. At a charge slope of 265 to 330 uA
  that alone would be 13 to 16 ps. Other terms of the switches and mirror nodes take back part
  of it, since the pump alone reads 1.35 to 9.37 ps.

Attempts
  1. Keep-alive currents: one unit of ``MPOUT`` (3.2 um by 0.26 um, gate ``vpg``) into ``upo``
     and ``upd``, and two units of ``MNOUT`` (gate ``nd``) out of ``dno`` and ``dnd``, so that
     the ratio to the replica stays the same. The pump bench read 98.5, 152.2 and 253.5 ps at
     ss_cold and 136.4, 213.3 and 353.3 ps at ss_bcs.
  2. The same with half the current (half a unit up, one unit down): 46.8, 73.8 and 127.1 ps at
     ss_cold, and 67.7, 107.7 and 182.8 ps at ss_bcs.

     Both fail for the same reason. ``MPOUT`` runs in triode (see "Pump stacks out of
     saturation"), so a keep-alive device on the same gate in saturation carries more per unit
     than ``MPOUT``, and the amplifier cannot see it. The difference flows into vcp for the whole
     cycle, so 1 uA of offset costs about 13 ps. Even with both mirrors in saturation, a
     keep-alive of 4 % of Icp with 4 % of random mismatch would add about 6 ps, so a keep-alive
     current must be small, or matched through the replica as well.
  3. Wider up and down stacks, as in "Pump stacks out of saturation". The down cascode and
     switch grow three times, the up ones twice, so the down side's returned charge grows with
     the up side's. It moves the figures but leaves the floating sources, so the cause is not
     removed, and it takes the mismatch run at tt past 20 ps. It is not in the schematic.

  4. A cascode that never floats, as a steering pair with its gates on rails (failure note
     "Current-steering output stacks"). The common source holds, but the rails' turn-on edges
     are weak and the charge moves with vcp, and ss_cold read -47 to -57 ps.
  5. A cascode that never floats, with the switches on its drain and a dump node held at vcp
     (failure note "Switches above the cascodes: static error at the ends of the vcp range").
     The buffer's offset and the switches' own charge left -29.44 ps at ss_hot, vctrl 0.8 V, and
     31.78 ps in the mismatch run at tt.

Status
  Open at the cause, and the pump's stacks are unchanged. The floating sources still return their
  charge, but the error no longer misses a limit. With the bench's start pinned (failure note "No
  operating point at ss_cold in the pump bench") the extracted pump met 20 ps with nominal devices
  at every crossing, at most 13.92 ps at ss_cold, and the mismatch run of 10 samples at ss_cold
  and 0.6 V read 5.58 to 29.57 ps (sigma 6.6 ps). Two later changes brought that run inside the
  limit: the detector's output inverters at 3u/1.5u, which share the slow corners' error with
  ss_hot, and the amplifier's new compensation with its tails cut to a quarter. The extracted
  pump then reads at most 7.60 ps at ss_cold and 9.16 ps at ff_hot_low with nominal devices, and
  0.67 to 14.19 ps (sigma 4.45 ps) in the mismatch run at ss_cold. The tables are in "Crossing
  corners".

Run
  Hand decks in ``build/hand/`` of the working copy, made by ``build/hand/hand.py`` with the
  kit's corner libraries: the probe ``probe_alone.sp`` on ``cp_base_probe.spice``
  (``runs/probe_base_*``), the pump alone ``alone.sp`` (``runs/alone_base_*``), and the pump
  bench ``bench_nors.sp`` (the bench as committed) and ``bench_rs.sp`` (with ``rshunt``) on the
  netlist variants ``cp_ka1.spice`` and ``cp_ka2.spice`` (``runs/bench_*``), 2026-12-21 from
  14:40. The sign-off runs of the committed schematic are
  ``build/a_base_ss_cold``, ``build/a_base_ss_bcs``, ``build/a_base_ff_hot_low`` and
  ``build/a_base_ff_wcs``. The mismatch run at ss_cold is
  ``signoff sim`` of ``benches/pump.sp`` with ``--samples 10`` from a copy of
  ``crossings/crossings.toml`` that names the pump's extraction, 2026-12-21 from 18:04
  (``build/x_ext/mc_ss_cold``, 7.3 minutes on three cores), and again on the final pump from
  19:22 (``build/x_ext/final_mc``).
