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

Parts added without their phases
--------------------------------
The whole transistor loop in lock with the same ripple (``make ripple``, "Phase-domain model",
Ripple bench) moved the output's edges by 2.39 ps pp at ff_cold, against the model's 4.10. The
model added its parts' magnitudes, which is their worst phase alignment, and its oscillator part
alone (2.95 ps pp) exceeded what the transistor loop showed.

A single tone through a linear loop moves the edges by a sine, so the figure is twice the
amplitude of the parts' complex sum, each part signed against the ripple ("Phase-domain model",
Supply jitter). The pump's offset keeps its in-phase and quadrature parts from the same ripple
run, each cycle placed at its reference edge at the flops, and the pushing the complex sum of its
three paths. The ripple bench now prints the in-phase and quadrature parts of the output's 10 MHz
shift, and its two loop runs' raw files give the tank's shift, fb's and the reference's at the
detector and vctrl's 10 MHz part beside it. The same sum on the model bench's inputs at ff_cold
(46abf92 with the complex sum and still the static pushing, a state never committed,
``TOWLOK_JOBS=1``, 2026-12-22 from 01:37) read 3.11 ps pp, its shift 49 degrees behind the ripple,
against the transistor loop's 2.37 ps pp 80 degrees behind (ripple bench at ff_cold, 2026-12-22
from 01:35, commit 46abf92). Signed, ps of amplitude for 10 mV of amplitude, a positive real part
later while the rail is high:

================== ================= ================
shift              model             transistor loop
================== ================= ================
output             +1.02 -1.17j      +0.20 -1.17j
oscillator         +0.75 -1.27j      (not separable)
pump               +0.37 +0.20j
paths              -0.07 -0.11j
driver             -0.03             -0.09 -0.01j
================== ================= ================

The transistor loop's driver is its output shift less its tank shift. The quadrature parts
agreed and the model held 0.8 ps of amplitude in phase that the loop did not show. The tank's
shift with vctrl's 10 MHz part taken out (its cycle means, times Kvco) leaves the pushing that the
loop saw: -23.8 +6.6j MHz/V, against the model's -28.3 -7.5j from the static steps. Its
quadrature part stood on the other side. The static steps read the tail gate and vvar, which
follow the rail through filters of tens of ns (the tail gate's 20 pF, vvar's 70 ns), 11 to 16 ns
after each step, where 10 MHz ripple sees them with the phase lag of those filters. The rail's
AC transfer to vvar and ib held (0.0156 and 0.0293 V/V, as the AC run's 0.0154 and 0.0293), so
the static sensitivities were what missed the phase.

The oscillator with its neighbours and vctrl held at 0.601 V, run once on a quiet rail and once
with the ripple (ngspice on the model bench's pushing deck with the ripple on the shared rail,
310 ns, 72 s of CPU each), moved its tank edges by -0.365 -0.985j ps, a pushing of -24.75 +9.18j
MHz/V, the same within 0.3 % in each of its two ripple periods. With that pushing the model's sum
reads 2.48 ps pp 83 degrees behind the ripple at ff_cold, against the transistor loop's 2.37 ps
pp 80 degrees behind.

Fix
~~~
The model sums its parts as complex numbers and prints their plain sum beside the figure
(``dj_aligned_pp_ps``) with the total's phase (``dj_phase_deg``). The oscillator's pushing is
read under the ripple (``towlok.oscillator.ripple_pushing``), in two runs of the model bench at
each corner, and the static steps' sum is kept beside it in the parameters. The model bench took
2.5 minutes of wall time more for it at ff_cold with one ngspice run at a time (the two pushing
runs, 147 s of CPU).

Runs, in ps pp, ``signoff sim signoff/towlok.toml model --corner CORNER -j 1`` on the schematics
with the extracted pump; "signed, static" is the complex sum with the static steps' pushing
(``TOWLOK_JOBS=1``, 2026-12-22 from 01:37 at ff_cold and 01:44 at ss_cold, the state above),
"signed, under ripple" the complex sum with the pushing read under the ripple (``TOWLOK_JOBS=1``,
from 01:57 at ff_cold and 02:06 at ss_cold, the code of commit b1608bc run before it was
committed); the ripple bench is ``TOWLOK_JOBS=2 signoff sim longruns/ripple.toml ripple --corner
CORNER -j 1`` (2026-12-22 from 01:35 at ff_cold on 46abf92, from 01:56 at ss_cold on the code of
b1608bc, whose loop decks are those of 46abf92):

======== ============ =============== ===================== =========== ====================
corner   parts added  signed, static  signed, under ripple  oscillator  ripple bench (fit)
======== ============ =============== ===================== =========== ====================
ff_cold  4.10         3.11, -49 deg   2.47, -83 deg         2.66        2.39 (2.37, -80 deg)
ss_cold  8.36         5.55, +59 deg   6.95, +45 deg         3.62        4.49 (4.43, +46 deg)
======== ============ =============== ===================== =========== ====================

At ff_cold the model now reads 4 % above the transistor loop, 2 degrees apart. What is left sits
in the driver, whose settled rail steps read -2.8 ps/V against the loop's output less tank of
-8.9 ps/V in phase (0.06 against 0.18 ps pp), and in the tank's shift, 0.12 ps of amplitude apart
(the model's +0.19 -1.23j against the loop's +0.29 -1.15j).

The transistor loop itself misses the supply_dj row at ss_cold: 4.49 ps pp against at most 4. The
model's phase agrees there too, but its figure reads 55 % above the loop's. The pushing that the
loop saw there, -jw f0 times the tank's shift less Kvco times vctrl's cycle means, is +28.6 -18.9j
MHz/V, against +25.0 -17.1j read under the ripple, so the gap is not the oscillator's. The model's
tank shift asks for 2.67 mV pp of 10 MHz on vctrl where the loop shows 1.18 mV pp (at ff_cold 1.10
against 1.06): the pump's part, the largest there (4.23 ps pp), reads high.

The model bench with this change at the other corners (``TOWLOK_JOBS=2`` at tt from 02:18 and
ff_hot from 02:23, ``TOWLOK_JOBS=1`` at ss_hot from 02:18, 2026-12-22, the code of commit b1608bc
run before it was committed), against the sign-off run of 2026-12-22 from 01:06 (commit 9831d39),
ps pp:

======== ============== ============== ========== ===== ===== ======
corner   before (added) after, phase   oscillator pump  paths driver
======== ============== ============== ========== ===== ===== ======
tt       3.23           1.66, -23 deg  1.00       1.62  0.44  0.09
ss_hot   2.98           2.96, -17 deg  0.62       2.48  0.02  0.14
ff_cold  4.10           2.47, -83 deg  2.66       0.85  0.25  0.06
ss_cold  8.36           6.95, +45 deg  3.62       4.23  0.35  0.22
ff_hot   2.85           2.00, -100 deg 1.93       0.37  0.15  0.07
======== ============== ============== ========== ===== ===== ======

No ripple bench ran at tt, ss_hot or ff_hot, so the figures there rest on the two corners above.

Open
----
At ss_cold the model reads 6.95 ps pp against the transistor loop's 4.49, with the same phase. The two
part on the detector's side: the pump's offset and the paths' difference are each a
small rest of large figures that come from separate benches. In the pump's ripple run the charge
over the detector's gain reads -1.367 +0.196j ns/V and fb's lateness at the flops +1.119 ns/V (the
reference side's own delay), which leave the offset's -0.248 +0.193j; the paths' steps give -1.109
ns/V for the reference path and -1.082 for fb's. In the loop, the reference edge at the detector's
replica moves by -1.228 ns/V and fb from div8 by -1.183 ns/V against the tank, both nearly in
phase. A tenth of error in the gain or in one path's sensitivity moves the sum by as much as the
gap. Holding vcp at the lock's 0.664 V instead of 0.6 V in the pump's ripple run (-0.209 +0.221j
ns/V), and then also moving fb by the 8.65 ps that brings its mean charge to zero (-0.208
+0.215j), left the offset within a sixth of itself (ngspice runs of the model bench's pump decks
at ss_cold with vcp and fb so changed, outside any bench).

The paths' delays read differently under the ripple. The fb path's delay deck of the model bench
at ss_cold (1.14 V), run for 230 ns once on a quiet rail and once with the ripple (ngspice outside
any bench, 2026-12-22 from 02:32), moves fb at the flops by -1.188 ns/V and the reference at the
flops by -1.098 ns/V, both in phase, against the settled steps' -1.082 and -1.109 ns/V. The
reference path's own deck stopped with "timestep too small" at 35 ns in that run, with trap and
with gear, so the reference figure is the one of the fb deck, whose detector takes the same
reference. Under the ripple the reference path's delay less fb's reads +0.090 ns/V instead of
-0.026, and with that difference the model's sum at ss_cold would read 5.41 ps pp 43 degrees ahead
of the ripple, against the transistor loop's 4.49 at 46 degrees; this was worked out from the runs
and is not in the model. At ff_cold the same runs of the fb and driver decks (1.26 V, from 02:37)
give -0.366 and -0.332 ns/V for fb and the reference, as the settled steps' -0.367 and -0.336, and
-5.6 -2.2j ps/V for the driver against the steps' -2.8 ps/V, nearer the loop's output less tank
(-8.9 -1.3j ps/V); with both the sum there would read 2.52 ps pp 84 degrees behind. ss_cold's rail
is the lowest of the supply range, so its steps go upward only and the delay's slope is taken at
the end of a parabola, where 10 MHz ripple also reaches below the rail. Reading the paths' and the
driver's delays under the ripple, as the pushing now is, is the next step; it has not run at the
other corners. The rest of the gap is not found. Until it is, the model's figure at ss_cold errs
high, and the transistor loop misses the row there by itself.