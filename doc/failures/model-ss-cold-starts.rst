Model bench: no figure at ss_cold
=================================

Symptom
-------
At ss_cold (ss, 1.14 V, -40 C, worst-case passives) the model bench passed its path delay runs and
stopped in the fb path's noise decks. Stages 1 and 2 stopped with "timestep too small" in the
trip search's DC sweep (``trouble with node "xbias.tap"``), at its first point for stage 1 and a
few points in for stage 2, and stage 4 had earlier run past 5 minutes. Because every row waited
for every part, the failed path deck also stopped the bandwidth, peaking and lock-time rows (design
review E14). With the path decks mended, the cold start's settled run stopped next: "timestep too
small" at 3.86 ns, ``trouble with node "xvco.xc2.1"``, while the tank rang up from its 1 mA kick.

Cause
-----
The detector's state nodes and div8's ring have no DC path but leakage. At ss and -40 C that
leakage is too small for the solver, so the matrix is nearly singular and Newton gives up at
whichever node it reaches. The sweep that finds a stage's switching point moves clk_2g across
the rail, and div8's dynamic nodes must then settle again on leakage alone. At tt the solver did
converge, but it put the detector half reset (``up_state`` at 1.2 V, ``dn_state`` at 0.58 V,
``reset_n`` at 0.70 V), which is no state of the running loop.

The settled run used steps of up to 20 ps. The oscillator note in ``towlok/pump.py`` already
records that 25 ps stopped once the tank swung fully; at ss_cold 20 ps is past that edge too.

Fix
---
- Every transient of the paths starts with the detector cleared and div8's ring at zero (``.ic``),
  as the pump bench does. Every operating point and noise deck of the paths holds the detector's
  ``up_state`` and ``dn_state`` at 0 V with sources, which is the armed state in which the
  reference edge finds it.
- The fb path's operating point and noise decks replace div8 by its 31 fF input load, with fb
  held low, unless the stage reaches div8: the stage that drives clk_2g keeps div8 as its load,
  and the stage from q2 to fb keeps div8's buffer.
- The cold start's settled run takes steps of up to 10 ps. The oscillator run after the handover
  keeps 20 ps, and passed at ss_cold.
- A failed part now leaves out only its own parameters, and the model leaves unprinted only the
  rows that need them (``model.ROW_GROUPS``): a failed path noise deck fails ``jitter_rms_ps``,
  a failed path delay deck ``jitter_rms_ps`` and ``dj_pp_ps``, and bandwidth, peaking and lock
  time are still printed and judged.

Result
------
Hand runs of every path deck at ss_cold converged, the slowest in 3.4 s (fb stage 3, with div8).
At tt the delay runs' edges moved by 0.11 ps at most and the stage noise as below (integrated
output noise, V²). Every other stage moved by less than 0.03 %.

====================================== ========= =========
stage                                  before    after
====================================== ========= =========
reference path, ``ref_clock_n``        1.327e-5  1.484e-5
fb path, ``fb_clock_n``                1.321e-5  1.484e-5
reference path, ``ref_late``           2.691e-6  2.685e-6
fb path, ``fb`` from q2                2.692e-6  2.685e-6
fb path, ``xdiv2.cx``                  1.673e-6  1.676e-6
====================================== ========= =========

The two detector inputs now see the armed detector's gates, which the half-reset state had
loaded more heavily. At tt the settled run's amplitude moved from 562.0 to 564.4 mV with the
finer steps, and vctrl by 0.02 mV.

The model bench at tt before and after, back to back on the same machine, read as below, and every
other printed figure was the same to its printed digits:

============================== ======== ========
figure                         before   after
============================== ======== ========
reference path delay (ps/V)    -531.50  -532.42
supply jitter (ps pp)          1.8477   1.8380
paths' part of it (ps pp)      0.4488   0.4391
fb path jitter (ps rms)        0.06871  0.06922
reference path jitter (ps rms) 0.11129  0.11158
random jitter (ps rms)         0.39955  0.39972
cold start (ns)                389.0    391.5
ngspice CPU (min)              4.53     4.47
============================== ======== ========

The reference path's edge at the low rail moved by 0.11 ps, because its detector now starts
cleared instead of half reset.

The model bench now gives every row at ss_cold. Its figures and those at ff_hot and tt are in
the model document's table of corner results. At ss_cold the supply jitter misses its row (6.70
ps pp against 4), with 4.67 ps pp from the oscillator's pushing (39.0 MHz/V at the lock point),
which is a design result of its own and not mended here.

Attempts
--------
1. ``.nodeset`` of the detector's state nodes and the divider's ring at 0 V (before this note).
   Stage 1 still failed, and stage 2 ran past 5 minutes.
2. ``.option rshunt=1e12`` in every path deck (before this note). Stages 1, 2 and 4 converged at
   ss_cold, but at tt stage 1 ran past 12 minutes.
3. The detector held cleared through its enable (en at 0 V) and div8 kept in every deck. Every
   deck converged except fb stage 2. With div8 replaced in stage 2 it converged, but en at 0 V
   disarms the detector and read 32 % more noise at ``ref_clock_n`` at tt, so the state nodes are
   held by sources instead.

Run
---
Hand runs of every path deck with ``towlok/paths.py`` before and after, at tt and ss_cold, on
2026-12-21 and 2026-12-22 (extracted pump, other cells as schematics). Model bench at ss_cold
(``signoff sim signoff/towlok.toml model --corner ss_cold -j 1``, ``TOWLOK_JOBS=2``) from 23:57,
stopped in the settled run, and again from 00:04 with the finer steps, every row printed. Model
bench at tt after the change from 00:12 and before it, on the parent commit, from 00:20.
