Static phase error over 20 ps at the slow crossings
===================================================

Block
  ``pfd``, ``cp`` and ``div8``, as wired in ``benches/pump.sp``.

Symptom
  At the crossings, with nominal devices and code 8, the pump bench gives 19.8 and 28.6 ps at
  ss_cold (vctrl 0.4 and 0.8 V), 18.9, 21.8 and 24.6 ps at ss_bcs (0.4, 0.6 and 0.8 V), and
  22.7 ps at ff_hot_low (0.8 V), against the specification's 20 ps. ff_wcs stays at 10.4 ps or
  less.

Cause
  Not found yet. The block decks at vctrl 0.6 V split the error: the pump alone with ideal pulses
  (``cp_ideal_drive``) gives 8.4 ps at ss_cold and 9.9 ps at ss_bcs, the detector, pump and bias
  with a clean fb edge (``cp_clean_fb``) 11.4 and 12.7 ps, and the bench with the real
  divide-by-8 edge 21.8 ps at ss_bcs. Up and down currents agree within 0.3 % there, so the
  error is in timing (the detector's net pulse at zero offset is 7.5 to 8.0 ps at the ss
  crossings) and in the fb edge, not in the currents.

Fix
  Open. In the second crossing pass (cp of 14:21, ``benches/pump.sp`` as of 15:00) the bench
  gives 2.0 to 5.5 ps at ff_hot_low and 1.6 to 4.9 ps at ff_wcs, 11.1 ps at ss_cold and 0.8 V,
  and 9.6, 20.5 and 7.1 ps at ss_bcs, so 0.6 V at ss_bcs still misses by 0.5 ps.

  With the down mirror at 3.2 um by 0.52 um (the first attempt in "Static phase error over 20 ps in the
  mismatch run") and the
  shortened bench, ss_bcs reads 14.8, 23.9 and 8.6 ps. The same bench on the earlier pump reads
  20.7 ps at ss_bcs and 0.6 V, so the longer mirror adds 3.2 ps there. At ss_cold the bench now
  finds its operating point at every vctrl and reads 16.0, 21.8 and 13.7 ps, while the earlier
  pump still stops at vctrl 0.6 V with no operating point. The cause of the error at the slow
  crossings is still open.

Run
  ``make crossings``, first pass on 2026-12-20 from 12:45 (netlists of 12:44), in
  ``build/crossings/signoff/spec/pump/`` and ``build/blocks/CORNER/cp_*``. The later figures are
  from ``signoff sim crossings/crossings.toml pump --corner ss_bcs`` and ``--corner ss_cold``
  (``build/spe/cross_ss_bcs``, ``build/spe/cross_ss_cold``) and hand runs of the earlier pump in
  ``build/spe/hand2/xb_base_*``.
