fb path delay runs at ss_cold
=============================

Block
  The delay runs of the detector's paths in the model bench (``towlok/paths.py``). The runs found
  a start-up fault of ``div8`` at ss_cold, which is not mended here.

Symptom
  At ss_cold (ss, 1.14 V, -40 C, worst-case passives) on the extracted pump, the model bench
  stopped in the fb path's delay run at the low rail. That run was at 1.09 V, 50 mV below the
  corner's rail, where div2's converter output (``clk_2g``) swung from 0.39 to 1.12 V and fb's
  first edge came at 10.5 ns, after the run's end at 4.5 ns.

Cause
  The rail of the run, not its length. Each path ran at the corner's rail 50 mV either side, so
  every corner at the edge of the specified 1.14 to 1.26 V range had one run outside it (1.09 V
  at ss_hot, ss_cold and ff_hot_low, 1.31 V at ff_cold). Hand runs of the fb path's circuit for
  16 ns at ss_cold gave:

  ======== ================== ====================== ================================
  rail (V) ``clk_2g`` (V)     first ``clk_2g`` rise  fb, div8 let go at 2 ns
  ======== ================== ====================== ================================
  1.09     0.39 to 1.12       2.79 ns                one edge, at 10.5 ns
  1.14     -0.02 to 1.18      1.75 ns                three rising edges every 4 ns
  1.16     -0.03 to 1.20      1.72 ns                three rising edges every 4 ns
  1.19     -0.03 to 1.24      1.23 ns                every 4.000 ns
  ======== ================== ====================== ================================

  At 1.09 V the converter's three inverters do not regenerate at 2 GHz, so a longer run would
  not help there. Inside the range the converter gives a full swing, but its first edge comes
  near 1.75 ns, so the run let div8 go after one clock edge. The ring then ran the second cycle
  of the failure note on div8's second cycle (``1100``, ``0001``, ``1111``, ``1000``, ``0011``,
  ``1110``, ``0000``, ``0111``) for the whole run, and the old deck would have taken the first of
  its edges as fb's. Let go at 4 or 6 ns, the ring divided by 8 at 1.14 V. At ff_hot_low fb
  divided by 8 at 1.09 and 1.14 V.

  The second cycle is a fault of div8 at ss_cold. An ideal 2 GHz clock (66 ps edges, 270 ps
  high) that starts 1.7 ns after the supply, with div8 let go at 2 ns, kept the ring in that cycle
  for 28 clock cycles at ss_cold and 1.14 V, so the twist did not break it. At tt the same start
  joined the count after one fb period. The ``div8_states`` bench at ss_cold, which loads the
  states on ``q1`` to ``q4`` only, reports every state joining within 3 edges.

Fix
  - The delay runs stay inside the supply range. Where 50 mV either side of the corner's rail fits
    (tt), the runs are as before. At a corner on the range's edge they run at the corner's rail
    and 25 and 50 mV inward (1.14, 1.165 and 1.19 V at ss_hot, ss_cold and ff_hot_low, and 1.21,
    1.235 and 1.26 V at ff_cold). The delay per volt is the slope at the corner's rail of the
    parabola through the three runs, and a stage's edge slope is the one of the run at the rail. A
    straight line through two one-sided runs would give the slope 25 mV inward instead.
  - div8 is let go at 4.8 ns instead of 2 ns, and the fb run ends 4 ns later. fb's first edge
    then falls between the reference's edges at 5 and 7 ns at every rail.
  - Every fb run must show fb high for four clock cycles (within half a cycle) after its timed
    edge, so a ring in the second cycle stops the bench.

Result
  Hand runs of the fb and reference delay runs at ss_hot and ff_cold compared each scheme with
  runs 10 and 20 mV either side of the rail (ps per 100 mV):

  ======= ==== ======= ======= ==================
  corner  path old     new     10 mV either side
  ======= ==== ======= ======= ==================
  ss_hot  fb   -73.69  -76.38  -76.65
  ss_hot  ref  -77.24  -76.39  -76.68
  ff_cold fb   -37.01  -36.66  -36.75
  ff_cold ref  -33.90  -33.57  -33.72
  ======= ==== ======= ======= ==================

  The old fb figure at ss_hot carried the late start of its 1.09 V run: with div8 let go at
  4.8 ns, the same two rails give -77.52. At ff_cold, div8 let go at 4 ns put the 1.21 V run's
  first edge one clock ahead of the others and before the reference's rise at 5 ns, and the
  parabola read -39.26. Let go at 4.8 ns, every run's edge has the same count.

  The model bench's figures at tt before and after, where the rails are unchanged and only the
  release of div8 moves fb's slope (-57.53 to -57.42 ps per 100 mV). Every other figure that the
  bench prints is the same to its printed digits.

  ============================ ======== ========
  figure                       before   after
  ============================ ======== ========
  supply jitter (ps pp)        1.6793   1.6678
  paths' part of it (ps pp)    0.45867  0.44711
  fb path jitter (ps rms)      0.068867 0.068696
  random jitter (ps rms)       0.39425  0.39422
  ============================ ======== ========

  At ss_hot and ff_cold the block parameters of earlier model bench runs were run through the
  model with each scheme's path figures. The supply jitter moves from 2.173 to 1.834 ps pp at
  ss_hot, where the fb and reference paths now cancel (0.0006 ps pp from the paths instead of
  0.33), and from 2.790 to 2.775 ps pp at ff_cold. Random jitter moves by 0.0001 ps at most.

  At ff_hot_low the bench gives every figure (table below). Its bandwidth (2.57 MHz) and peaking
  (1.62 dB) miss their limits, with Kvco at -114.8 MHz/V. At ss_cold the delay runs pass (fb high
  for 2.06 to 2.07 ns, delay per 100 mV -110.86 ps for the reference path, -108.28 ps for fb and
  -1.10 ps for the driver, hand run of the three paths' delay runs), and the bench stops in the fb
  path's noise decks (see Attempts), so it gives no figure there.

  ========================= ========== ========================= ==========
  figure                    ff_hot_low figure                    ff_hot_low
  ========================= ========== ========================= ==========
  jitter_rms_ps             0.687472   icp_ua                    342.459
  dj_pp_ps                  2.45097    jitter_driver_ps          0.0228411
  bw_mhz                    2.5742     jitter_fb_path_ps         0.050252
  peaking_db                1.61809    jitter_pump_ps            0.253543
  lock_time_us              8.16       jitter_r1_ps              0.0438907
  band                      9          jitter_r3_ps              0.0285361
  bw_sampled_mhz            2.50943    jitter_ref_path_ps        0.0819762
  close_us                  6.08       jitter_vco_ps             0.629148
  closed_10mhz              0.150819   kvco_mhz_per_v            -114.805
  dj_driver_pp_ps           0.068      lock_vctrl_v              0.651206
  dj_paths_pp_ps            0.160652   peaking_sampled_db        1.58394
  dj_pump_pp_ps             0.173593   residual                  0
  dj_vco_pp_ps              2.04873    search_us                 6
  error_10mhz               1.11312    startup_us                0.390502
  icp_code                  9          startup_wait_us           1.024
  ========================= ========== ========================= ==========

Attempts
  The fb path's noise decks find no operating point at ss_cold, which stops the bench after its
  delay runs. Stages 1 and 2 fail in gmin and source stepping (``xbias.sense``,
  ``xbias.pgate``), and stage 4 was still in its transient operating point after 5 minutes. This
  is not mended.

  1. ``.nodeset`` of the detector's state nodes and the divider's ring and stack nodes at 0 V.
     Stage 1 still failed, and stage 2 ran past 5 minutes.
  2. ``.option rshunt=1e12`` in every path noise and operating point deck. Stages 1, 2 and 4
     converged at ss_cold, but at tt stage 1 ran past 12 minutes, and the noise of fb's last
     stage and of the reference's last stage moved by 1.4 and 1.3 %, so it was not kept.

Run
  Model bench (``signoff sim``, two ngspice runs at once) on the extracted pump and the other
  cells' schematics, on 2026-12-21: at tt before and after the fix from 17:14 and 18:32, and at
  ff_hot_low from 18:38, the crossing corners from a copy of ``signoff/towlok.toml`` with them
  added. At ss_cold it ran from 17:40 with div8 let go at 4 ns, until it was stopped in the noise
  decks at 17:53. Hand runs of the fb path's circuit, its delay and noise decks and the
  ``div8_states`` bench at ss_cold from 17:24 to 18:55. The figures at ss_hot and ff_cold come
  from the old and new path runs on the block parameters of the model bench runs of 08:08 and
  08:25, through the model.
