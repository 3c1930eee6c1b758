div2: tail starved under the clock pair
=======================================

The first cut was a classic latch with a mirrored tail under an AC-coupled clock pair biased
near 0.83-0.9 V. The tail node sat at 0.1-0.25 V at tt, the latch outputs collapsed to the
balanced point and the divider did not toggle (``benches/div2_tran.sp`` at tt, output stuck at
0.55 V). The short-channel lv NMOS needs 0.7 V of gate drive for a few hundred microamps, so the
stack of tail, clock pair and sample pair does not fit in 1.2 V.

The tail was removed. The clock pair now sits on vss and is biased through rppd from the
diode that sinks ib, so each clock device mirrors 6 x ib at rest and switches on the AC swing.
