Crossing corners
================

CI first judged Towlok at three corners, where process, supply, temperature and the passives move
together: tt, ss_hot (ss, 1.14 V, 125 C, worst-case passives) and ff_cold (ff, 1.26 V, -40 C,
best-case passives). The specification's ranges also allow corners where they move apart, and
each block's shortest bench is run once at these crossings before the corners count as closed.
Two of them, ss_cold and ff_hot_low (named ff_hot there), are now sign-off corners, so every bench
runs at them in CI and the README's results table holds their figures. The runs below are those
made before. The fifth crossing, ss_bcs_hot, was added for the pump's up current and the
amplifier's loop gain at code 15 (design review E9 and E10), and no run of it is recorded here yet.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Resistors and capacitors
     - Temperature (C)
     - Supply (V)
   * - ss_cold
     - ss
     - wcs
     - -40
     - 1.14
   * - ff_hot_low
     - ff
     - bcs
     - 125
     - 1.14
   * - ss_bcs
     - ss
     - bcs
     - 27
     - 1.2
   * - ff_wcs
     - ff
     - wcs
     - 27
     - 1.2
   * - ss_bcs_hot
     - ss
     - bcs
     - 125
     - 1.14

Running the crossings
---------------------

Run ``make crossings``. It runs ``signoff run crossings/crossings.toml``, which holds the five
crossings in its own limits file (``crossings/crossings.limits.toml``, not locked) with the same
rows and limits as ``signoff/towlok.toml`` for the benches it runs: vco, pump, pump_match,
cp_loopgain and div8_states. The pump_match and cp_loopgain benches run at codes 8 and 15 (rows
``pump_current_match``, ``amplifier_phase_margin`` and ``amplifier_dc_gain``). The target then
runs every deck of ``benches/blocks/`` at each crossing through ``benches/blocks/run``, and
``towlok/crossings.py`` collects the verdicts and the block figures.
At most ``CROSSING_JOBS`` (default 4) simulations run at once. The target ends with a failure
while any row is missed or any deck fails.

The results land in ``build/crossings/``: ``signoff/`` holds the sign-off report and every run's
deck and log, ``blocks_CORNER.log`` the block runner's output, and ``blocks.rst`` the block
figures as one table per deck. The block runner writes its own run folders to
``build/blocks/CORNER/``.

Note that this configuration is never run by CI, and that its verdict is a record, not a sign-off.

Results
-------

Every figure below is from the schematics (xschem netlists with the kit's junction areas and
estimated wire loads, no layout extracted) in ngspice-45.

First pass
~~~~~~~~~~

Run on 2026-12-20 from 12:45 to 13:04, ``signoff run crossings/crossings.toml -j 4`` and the block
decks, on the netlists of 12:44. The cp and div8 cells were taken as they stood in the working tree
then, while they were being changed, and every other cell as committed. The sign-off verdict was
FAIL, on the static phase error. div8_states was added afterwards and run on its own on
2026-12-20 from 14:07 (``signoff sim crossings/crossings.toml div8_states``, div8 and pfd netlists
of 13:49 and 13:23).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - range_low (GHz)
     - at most 3.92
     - 3.521
     - 3.687
     - 3.755
     - 3.486
   * - range_high (GHz)
     - at least 4.08
     - 4.386
     - 4.368
     - 4.517
     - 4.269
   * - band_overlap (steps)
     - at least 0.25
     - 1.52
     - 0.63
     - 1.34
     - 1.00
   * - static_phase_error_corners (ps), vctrl 0.4 / 0.6 / 0.8 V
     - at most 20
     - 19.8 / no value / **28.6**
     - 10.1 / 13.1 / **22.7**
     - 18.9 / **21.8** / **24.6**
     - 1.1 / 4.6 / 10.4
   * - pump_current_match (%), worst of vctrl 0.4 / 0.6 / 0.8 V
     - at most 2
     - 0.10
     - 0.94
     - 0.17
     - 0.18
   * - div8_join (2 GHz cycles)
     - at most 8
     - 3
     - 3
     - 3
     - 3

The oscillator covers the range at every crossing. At ff_hot_low its gain is much lower than
elsewhere: Kvco at vctrl 0.6 V (band 8) is -161 MHz/V, and a band spans only 64 to 88 MHz over
0.4 to 0.8 V, against about 140 MHz at the CI corners. Kvco at 0.6 V is -426 MHz/V at ss_cold,
-303 MHz/V at ss_bcs and -313 MHz/V at ff_wcs. No row at the crossings judges the gain, but
even code 15 (1.44 times the nominal current) leaves Icp Kvco R1 about 34 % low at ff_hot_low,
where the bandwidth would fall below the specification's 8 MHz -30 %.

The pump bench misses 20 ps at three crossings. At ss_cold and vctrl 0.6 V the bench gave no
value, because ngspice found no operating point (its log names the bias cell's node
``xbias.pgate``). The block decks split the error at vctrl 0.6 V:

.. list-table::
   :header-rows: 1

   * - Deck (static phase error, ps)
     - ss_cold
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - cp_ideal_drive (pump alone, ideal pulses)
     - 8.4
     - 2.3
     - 9.9
     - 6.9
   * - cp_clean_fb (detector, pump and bias, clean fb edge)
     - 11.4
     - 9.0
     - 12.7
     - 1.5
   * - pump bench (with the real divide-by-8 fb edge)
     - no value
     - 13.1
     - 21.8
     - 4.6

Every block deck ran at every crossing. These figures are the closest to a limit:

- div8_fmax counts 9 in place of 8 from a 3.2 GHz clock at ss_cold and from 3.8 GHz at ss_bcs.
  At the 2 GHz operating point the ratio is 8 at every crossing.
- div2_tran has a duty cycle of 54.1 % at ss_cold (50.6 to 50.8 % elsewhere).
- cp_icp keeps up and down within 1.01 % at codes 0, 8 and 15 over vcp 0.4 to 0.8 V (worst:
  ff_hot_low, code 8, vcp 0.8 V, 1.14 V).
- drv_tran gives a differential swing of 564 to 612 mV pp into 0.5 pF per pin.

Second pass
~~~~~~~~~~~

Run on 2026-12-20 from 15:00 with ``make crossings CROSSING_JOBS=4``, on the netlists of cp
(14:21), vco (14:48), div8 (13:49) and pfd (13:23), the other cells as committed, and
``benches/pump.sp`` as it stood in the working tree at 15:00. The sign-off verdict was FAIL,
because two pump runs at ss_cold gave no value.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - range_low (GHz)
     - at most 3.92
     - 3.520
     - 3.668
     - 3.744
     - 3.477
   * - range_high (GHz)
     - at least 4.08
     - 4.369
     - 4.333
     - 4.494
     - 4.243
   * - band_overlap (steps)
     - at least 0.25
     - 1.45
     - 0.63
     - 1.31
     - 0.98
   * - static_phase_error_corners (ps), vctrl 0.4 / 0.6 / 0.8 V
     - at most 20
     - no value / no value / 11.1
     - 2.6 / 2.0 / 5.5
     - 9.6 / **20.5** / 7.1
     - 4.9 / 2.7 / 1.6
   * - pump_current_match (%), worst of vctrl 0.4 / 0.6 / 0.8 V
     - at most 2
     - 0.06
     - 0.83
     - 0.25
     - 0.22
   * - div8_join (2 GHz cycles)
     - at most 8
     - 3
     - 3
     - 3
     - 3

The pump bench improved at ff_hot_low and ff_wcs, and at ss_bcs it misses 20 ps at vctrl 0.6 V
alone, by 0.5 ps, above both of its neighbours (9.6 and 7.1 ps). At ss_cold ngspice found no
operating point at vctrl 0.4 and 0.6 V (its log names node ``ref``). Kvco at vctrl 0.6 V is
-404 MHz/V at ss_cold, -154 MHz/V at ff_hot_low, -296 MHz/V at ss_bcs and -310 MHz/V at ff_wcs,
so the oscillator's low gain at ff_hot_low remains. In the block decks of this pass
(``build/crossings/blocks_CORNER.log``), every deck from bias_dc to pfd_supply ran at all four
crossings with no failure. The last deck, pfd_tran, was stopped before it finished at every
crossing, so it has no second-pass figure, and the other block figures of this pass are not
copied here.

Pump after the longer down mirror
---------------------------------

The down mirror (MNDN, MNOUT, MNREP) went to twice its width and length to narrow the mismatch
spread at tt (failure note on the mismatch spread), and the pump bench was shortened to two
offsets in its fourth cycle. ``signoff sim crossings/crossings.toml pump`` then read, with nominal
devices on the schematics, 16.0, 21.8 and 13.7 ps at ss_cold and 14.8, 23.9 and 8.6 ps at ss_bcs
(vctrl 0.4, 0.6 and 0.8 V). ss_cold now has an operating point at every vctrl, and the old pump
still fails at 0.6 V on the new deck, so that is a change in how the solver converges, not a fix.
At ss_bcs the old pump reads 20.7 ps at 0.6 V on the new deck, so the longer mirror adds 3.2 ps
there. The cause of the error at the slow crossings is open.

Pump bench after the shorter benches
------------------------------------

``signoff sim crossings/crossings.toml pump --schematic`` on the pump and bench of 2026-12-21
(runs from 14:33, after the pump bench's gmin and step changes of the CI-time work) read, with
nominal devices, 8.13, 8.06 and 8.67 ps at ss_bcs, 1.28, 0.43 and 5.88 ps at ff_hot_low and 5.93,
2.82 and 0.92 ps at ff_wcs (vctrl 0.4, 0.6 and 0.8 V). At ss_cold it read 13.32 ps at 0.4 V and
found no operating point at 0.6 and 0.8 V. A copy of the deck with the pump taken out fails the
same way, so the missing operating point lies in the bias, detector or divider (design review
E8), not in the pump. The probed charge of the pump's floating cascode sources is in the failure
note on it.

Pump bench with the pinned start
--------------------------------

The pump bench now starts with the detector cleared and div8's ring at zero (failure note "No
operating point at ss_cold in the pump bench"), and finds an operating point at every crossing.
On the extracted pump, with nominal devices and code 8, it reads (ps, fb late positive):

.. list-table::
   :header-rows: 1

   * - Crossing
     - vctrl 0.4 V
     - vctrl 0.6 V
     - vctrl 0.8 V
   * - ss_cold
     - 13.92
     - 12.87
     - 10.80
   * - ff_hot_low
     - 6.46
     - 5.24
     - 11.98
   * - ss_bcs
     - 9.35
     - 9.00
     - 8.00
   * - ff_wcs
     - 1.45
     - 3.52
     - 4.01

These are ``signoff sim`` runs of the pump bench from a copy of ``crossings/crossings.toml`` that
names the pump's extraction, 2026-12-21 from 14:32 to 16:02, on the bench as it is committed
now. ff_hot_low is the corner that the next review names ff_hot (ff, 1.14 V, 125 C, bcs). Every
figure meets 20 ps. The mismatch run of 10 samples at ss_cold and vctrl 0.6 V (same
configuration, 2026-12-21 from 18:04) reads 5.58 to 29.57 ps with a sigma of 6.6 ps, so one
sample misses 20 ps. The nominal offset there is the floating cascode sources' charge, and the
attempts to remove it are in the failure note on it.

Pump bench after the detector's drive and the amplifier's compensation
----------------------------------------------------------------------

Two changes then moved the figures. The detector's four output inverters, which drive the pump's
switches, went from 2u/1u to 3u/1.5u, and the pump's error amplifier got its compensation set
again (failure note on the amplifier loop's damping: tails cut to a quarter, XCC 50 um, XRZ
7 um). Hand runs of the pump bench on the schematics, with the old compensation, show what the
inverters do (signed ps, fb late positive, vctrl 0.4, 0.6 and 0.8 V):

.. list-table::
   :header-rows: 1

   * - Corner
     - 2u/1u
     - 3u/1.5u
     - 4u/2u
   * - tt
     - +1.03, +0.10, +1.32
     - +3.11, +2.44, +3.83
     - +4.23, +3.74, +5.08
   * - ss_hot
     - +1.82, +0.65, -4.41
     - +8.55, +7.66, +2.94
     - +12.20, +11.55, +7.28
   * - ff_cold
     - +3.06, +1.39, +1.38
     - +4.05, +2.63, +2.73
     - +4.74, +3.55, +3.70
   * - ss_cold
     - -12.82, -11.66, -9.87
     - -6.06, -4.71, -2.82
     - -1.90, -0.54, +1.24
   * - ff_hot_low
     - +1.01, +1.57, -4.40
     - +4.50, +5.31, -0.29
     - +7.06, +7.88, +2.71
   * - ss_bcs
     - -7.96, -7.59, -6.85
     - -2.59, -2.06, -1.17
     - +0.66, +1.19, +2.07
   * - ff_wcs
     - +5.71, +3.36, +2.27
     - +6.44, +4.34, +3.41
     - +6.90, +5.08, +4.25

Stronger inverters move every corner towards fb late, the slow ones most, so the error that the
slow and cold corners carried is shared with ss_hot. At 3u/1.5u the worst figure falls from 12.82
to 8.55 ps. These are hand runs of
``benches/pump.sp`` with the kit's corner libraries, 2026-12-21 from 18:33.

On the extracted pump of the final layout, with both changes, the bench reads (signed ps):

.. list-table::
   :header-rows: 1

   * - Corner
     - vctrl 0.4 V
     - vctrl 0.6 V
     - vctrl 0.8 V
   * - tt
     - -1.32
     - -1.78
     - -0.73
   * - ss_hot
     - +4.43
     - +3.83
     - -1.72
   * - ff_cold
     - -0.77
     - -1.97
     - -1.57
   * - ss_cold
     - -7.60
     - -6.90
     - -4.75
   * - ff_hot_low
     - -3.12
     - -2.08
     - -9.16
   * - ss_bcs
     - -4.55
     - -4.50
     - -3.23
   * - ff_wcs
     - -1.11
     - -2.88
     - -3.44

The mismatch run of 10 samples at ss_cold and 0.6 V now reads 0.67 to 14.19 ps with a sigma of
4.45 ps, every sample inside 20 ps (it read up to 29.57 ps before). The runs are ``signoff sim``
of the pump bench from ``signoff/towlok.toml`` for the CI corners and from a copy of
``crossings/crossings.toml`` that names the pump's extraction for the others, 2026-12-21 from
19:22, with ``--samples 10`` for the mismatch run.

Pump with the coded cascode gate
--------------------------------

The pump's up cascodes now take their gate from a branch of the same code, its up switches are
twice as wide and its amplifier's NMOS pair drives vpg through mirrors (design review E9 and E10).
On the redrawn and extracted pump, with nominal devices, code 8 for the pump bench and codes 8
and 15 for the others, the crossings read:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Static phase error (signed ps, vctrl 0.4 / 0.6 / 0.8 V)
     - Current match, worst (%)
     - Loop gain, least (dB)
     - Phase margin, least (degrees)
   * - ss_cold
     - -9.25 / -9.81 / -7.56
     - 0.09
     - 53.7
     - 80.4
   * - ff_hot_low
     - -5.08 / -6.32 / -13.65
     - 1.05
     - 40.5
     - 79.6
   * - ss_bcs
     - -6.86 / -7.67 / -6.29
     - 0.15
     - 54.2
     - 82.1
   * - ff_wcs
     - +5.39 / +2.87 / +1.97
     - 0.39
     - 55.5
     - 76.3
   * - ss_bcs_hot
     - -3.55 / -5.66 / -11.38
     - 0.77
     - 41.4
     - 82.3

Every row is met at every crossing. At ss_bcs_hot the committed pump before this change read
24.2 to 39.2 % at code 15, and its loop had no unity crossing there. These are ``signoff sim`` runs
of the pump, pump_match and cp_loopgain benches from a copy of ``crossings/crossings.toml`` that
names the pump's extraction, 2026-12-22 from 06:58. The headroom deck's margins at ss_bcs_hot are
in ``doc/cp_headroom.rst``.

The mismatch run of 10 samples at ss_cold and vctrl 0.6 V (the pump bench's own vctrl) reads, in
signed ps for the samples that ran: -12.48, -7.99, -24.56, -14.87, -21.76, +0.33, -6.80 and -2.43,
so two samples miss 20 ps, and samples 2 and 5 find no operating point (every node NaN from the
first transient point, as in design review E8). The pump before this change, on the same bench
and seeds, reads -6.59, +13.12, -2.90, -26.36, +0.55, -7.15, -15.16, +8.28, -0.35 and -5.25
(sigma 7.9 ps), with the same sample 4 past 20 ps. The new pump's nominal offset at ss_cold is
about 3 ps further towards fb early, and its spread is about the same (sigma 8.1 ps over the eight
samples). Both runs are ``signoff sim`` of the pump bench with ``--samples 10`` from the copy of
the crossings configuration with the pump's extraction, 2026-12-22 from 07:05 (new pump) and
07:15 (the pump of commit 4251331). At tt the mismatch row of the sign-off reads at most 12.03 ps
on the extracted pump (30 runs, same day from 07:15). That pump therefore missed the static phase
error row in the mismatch run at ss_cold, which is one of the row's corners.

Pump with the wider down cascodes
---------------------------------

The down cascodes are now 1.5 times as wide on 3.2 um fingers, the down dump switches are wider
than the output switch, and the up output cascode's end dummies stand on vcp (failure note on the
mismatch run at ff_hot and ss_cold). ss_cold and ff_hot are sign-off corners, where the project
row ``static_phase_error_mismatch_corners`` runs the pump bench's mismatch samples. On the
extracted pump, with nominal devices and code 8 for the pump bench and codes 8 and 15 for the
others, the other crossings read:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Static phase error (signed ps, vctrl 0.4 / 0.6 / 0.8 V)
     - Current match, worst (%)
     - Loop gain, least (dB)
     - Phase margin, least (degrees)
   * - ss_bcs
     - -2.82 / -5.06 / -4.23
     - 0.13
     - 52.2
     - 89.4
   * - ff_wcs
     - +11.55 / +7.46 / +5.52
     - 0.31
     - 56.7
     - 76.4
   * - ss_bcs_hot
     - -3.08 / -7.20 / -12.34
     - 0.69
     - 40.6
     - 85.2

Every row is met at every crossing. These are ``signoff sim`` runs of the pump, pump_match and
cp_loopgain benches from a copy of ``crossings/crossings.toml`` that names the pump's extraction,
2026-12-23 from 01:10, and the pump bench's again from 18:13 with the detector's output branches as
resized for the mismatch run at ss_hot (failure note on that run). The pump bench has not been
run at the crossings on the detector as split for the static phase error at the reference pin
(failure note on that error), so its column above belongs to the earlier detector.

Open cases
----------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Block
     - Case
   * - ss_cold
     - model
     - The model bench stops in the fb path's noise decks, which find no operating point
   * - ff_hot_low
     - vco
     - Kvco -154 MHz/V at vctrl 0.6 V, out of the trim's reach for the bandwidth
