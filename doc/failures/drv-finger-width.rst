drv: output pair ten times too narrow
=====================================

The output pair was entered as ``w=10u ng=6`` for 60 um. The kit's ``w`` is the total width,
so the pair was 10 um wide, its gates needed 0.9 V, the tail fell into triode at 85 mV and the
driver drew 5.6 mA with 175 mV pp of swing (``benches/drv_tran.sp`` at tt). The width is now given
as the total (90 um in six fingers).
