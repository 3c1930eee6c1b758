Trim table made worse by corners that never show an entry
=========================================================

Block
  ``towlok/trim.py``, the generator of ``rtl/trim_table.svh``.

Symptom
  With every entry's code chosen to minimise the worst gain error over all three corners, the
  first table from the calibrate runs of 2026-12-20 (13:29, 13:43 and 13:56) left the band that
  each corner's search picks at +2.3 % (tt, band 9, residual +1, code 8), +15.0 % (ss_hot,
  band 10, residual 0, code 8, the same as untrimmed) and -15.1 % (ff_cold, band 7, residual -1,
  code 6, against -2.7 % untrimmed).

Cause
  An entry such as band 7 with residual -1 occurs only where band 7 sits near 3.98 GHz at the
  preset, which is ff_cold. At tt band 7 sits at 3.92 GHz and at ss_hot lower still, yet those
  corners' curves, carried to 4 GHz, asked for a lower code and outweighed ff_cold.

Fix
  A corner takes part in an entry only where its band sits within one band step (45 MHz) of the
  frequency that the residual gives, or, where no corner does, the nearest corner alone. Among
  those corners the code still minimises the worst error. The searched bands then trim to
  +2.3 % (tt), -0.4 % (ss_hot, code 6) and -2.7 % (ff_cold). A study of five rules on the same
  runs (``build/trim/study/compare.py``, not kept) gave the same result for the searched entries
  with the slope carried to 4 GHz or not.

Run
  ``make trim`` on 2026-12-20, then ``python -m towlok.trim combine build/trim`` with each rule.
