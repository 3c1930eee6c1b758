Model: supply jitter inputs read before the start settled
=========================================================

Symptom
-------
The model's supply jitter rested on two block figures that did not hold under 10 MHz ripple
(design review E13). The oscillator's pushing and tail steps came 26 ns after the tank's kick,
and waiting 104 ns moved the supply jitter by up to a third at some corners. The pump's offset
came from settled rail steps of 30 mV either side, while 20 mV pp of 10 MHz on the pump's rail
moved about twice the charge that those steps predict.

Cause
-----
The tail gate and vvar are still drifting 26 ns after the tank starts, so a small step taken then
reads the drift as well. The ripple bench's input check (``benches/ripple.py --inputs``) steps the
same runs at three starts. At ff_cold, band 8 and vctrl 0.597 V (``signoff sim longruns/ripple.toml
ripple_inputs --corner ff_cold``, 2026-12-22 from 00:18, schematics with the extracted pump):

======================= =========== ============ ============
figure                  from 26 ns  from 104 ns  from 152 ns
======================= =========== ============ ============
pushing, all (MHz/V)    22.36       29.80        30.51
through vdd (MHz/V)     17.41       24.89        25.59
through vvar (MHz/V)    5.09        4.97         4.96
through ib (MHz/V)      6.81        7.08         7.12
tail current (MHz/mA)   -81.5       -89.1        -89.4
======================= =========== ============ ============

The steps from 104 and 152 ns agree within 2.4 % for the pushing and 0.4 % for the tail, against
25 % and 9 % between 26 and 104 ns.

The pump's rail steps hold each rail for three cycles, with fb aligned to the detector's
reference replica at each rail. Under ripple the reference path's own delay (the replica and the
input inverter) swings 6.8 ps pp at the detector's flops against an ideal fb, and the net charge
into vcp swings 3.17 fC pp a cycle at 10 MHz. The model counts that delay in its paths' part, so
the pump's offset is the charge over the detector's gain with fb's lateness at the flops added
back. The detector's gain, read with fb 5 ps either side of the alignment, is 364.5 uA at
ff_cold against a code 8 current of 332.0 uA (327.3 against 293.5 uA at tt). Taken with the
current instead, the offset read 2.90 instead of 2.09 ps pp at ff_cold, because part of the
lateness's swing was left in it.

Fix
---
``towlok.oscillator`` steps the pushing and tail runs at ``PUSHING_DWELL`` (104 ns) after the
kick. The band table, the varactor load and the kick runs keep their 26 ns start. The pump's
offset comes from ``towlok.pump.ripple_run``: detector, pump and bias on a rail carrying 20 mV pp
of 10 MHz, fb aligned at the nominal rail, vcp held at 0.6 V, 5 cycles to settle and one ripple
period of 25 cycles read. The figure is the 10 MHz part of the offset over the ripple. At ff_cold
it reads 0.1047 ns/V (0.763 fC pp for 20 mV), against 0.0425 ns/V (0.282 fC pp) from the rail
steps, and at tt 0.1538 ns/V.

Each model figure comes from ``signoff sim signoff/towlok.toml model --corner CORNER -j 1`` with
``TOWLOK_JOBS=2`` on the schematics with the extracted pump, before the change (commit ab6308c,
2026-12-21 from 23:47 at ff_cold and 23:50 at tt) and after it (commit d0c7769, 2026-12-22 from
00:21 and 00:24). Parts in ps pp:

======== ======= ======= ========== ===== ===== ======
corner   run     total   oscillator pump  paths driver
======== ======= ======= ========== ===== ===== ======
ff_cold  before  2.86    2.21       0.34  0.25  0.06
ff_cold  after   4.10    2.95       0.85  0.25  0.06
tt       before  1.85    0.57       0.74  0.45  0.09
tt       after   3.24    1.08       1.62  0.45  0.09
======== ======= ======= ========== ===== ===== ======

At ff_cold the model now misses the supply_dj row (at most 4 ps pp). The same steps move the
random jitter estimate from 0.389 to 0.407 ps rms at ff_cold and from 0.400 to 0.404 at tt,
through the settled tail sensitivity. The bench took 5.93 instead of 4.35 minutes of ngspice CPU
at ff_cold and 6.03 instead of 4.37 at tt.

Open
----
The whole transistor loop in lock with the same ripple (``make ripple``, doc/model.rst, Ripple
bench) moves the output's edges by 2.39 ps pp at ff_cold, against the model's 4.10. The model adds
its parts' magnitudes, which is their worst phase alignment, and its oscillator part alone
(2.95 ps pp) exceeds what the transistor loop shows. Whether the parts cancel in phase or the
oscillator part reads high has not been separated.
