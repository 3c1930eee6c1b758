No operating point at ss_cold in the pump bench
===============================================

Block
  ``pfd`` and ``div8`` as started in ``benches/pump.sp``, and the detector in the model's pump
  decks (``towlok/pump.py``). The bias cell is not at fault.

Symptom
  At ss_cold (ss, -40 C, 1.14 V, worst-case passives) on the extracted pump, the pump bench
  found no operating point. Gmin and source stepping failed, the transient start failed with
  ``Timestep too small`` at node ``ref``, and every node of the detector, divider and bias read
  NaN. Before the fix it failed so at vctrl 0.4, 0.6 and 0.8 V on the design of this note's run.
  The model bench stopped in its pump on-time deck with a singular matrix at ``xcp_up.upm`` and
  the same failure at ``ref_in``. Both logs warn that rppd resistors of the pump and bias (XRPCO
  among them) are past their model's vmax.

Cause
  The operating point of the bench, not the circuit. With ref, fb and the 2 GHz clock low at the
  start, the detector's ``up_state`` and ``dn_state`` (set path off through the high clock
  inverter, clear path off through the low arm node) and the divider's ``q1`` to ``q4`` (TSPC
  outputs with the clock low) have no DC path but subthreshold leakage. At ss and -40 C that
  leakage is so small that the solver's matrix is nearly singular there, and Newton steps diverge
  to NaN. Where source stepping did converge, it left these nodes at leakage-set levels of 0.59 to
  0.85 V, with dn on at tt and both outputs on at ss_hot and ff_cold.

  A supply ramp from 0 V over 2 us (``uic``, clocks idle) settles the bias cell at ss_cold to the
  same point as a plain ``.op`` of the bench: ``pgate`` 0.5538 V, ``sense`` 0.3388 V, ``ib_cp``
  0.706 V, ``vmid`` 0.570 V and ``kick`` 28 mV. The beta multiplier therefore has no second
  state there, and its start-up leg works. XRPCO's terminals sit at 0.413 V at both ends in that
  run. The vmax warnings also appear in model decks that converge at ss_cold (rail runs, noise),
  so they come from the diverging iterations and do not point at the resistor.

  A 100 ns ramp followed by the bench's clocks and divider reset at 1 us left no stuck state
  either. The bias still held ``pgate`` at 0.5538 V, fb rose 4.23 ns after the clock started (as
  in the bench) and then every 4.000 ns, and the detector's up and down pulses ran.

  Hand runs at ss_cold located the nodes. With the divider replaced by a source on fb, the
  operating point converged at vctrl 0.6 V. Pinning only the detector's state nodes converged at
  0.4 and 0.6 V and failed at 0.8 V, and pinning only the divider's outputs failed at 0.4 V.
  Pinning both converged at every vctrl on the extracted pump. On the pump's schematic it still
  failed at 0.6 V until the divider's inner stack nodes (``first_reset``, ``first_stack1`` and the
  four ``*_stack2``) were pinned too, which moved the extracted pump's figures by 0.024 ps at
  most (ss_hot, vctrl 0.6 V).

Fix
  The bench pins the detector cleared and the divider's ring and stack nodes at zero with
  ``.ic`` for the operating point, and the model's on-time and rail decks pin the detector
  cleared. The loop also releases the detector cleared, and the divider's reset flushes its ring
  before fb runs.

  The bench now gives these figures on the extracted pump, nominal devices and code 8, and at
  ss_cold 12.82, 11.66 and 9.87 ps on the pump's schematic:

  ========== ================= ================= =================
  corner     vctrl 0.4 V (ps)  vctrl 0.6 V (ps)  vctrl 0.8 V (ps)
  ========== ================= ================= =================
  ss_cold    13.92             12.87             10.80
  ss_bcs     9.35              9.00              8.00
  ff_hot_low 6.46              5.24              11.98
  ff_wcs     1.45              3.52              4.01
  ========== ================= ================= =================

  The figures at the sign-off corners move, because the fourth cycle still carries the start
  (failure note "Pump bench: the fourth cycle still carries the start", which found the cleared
  start the nearer to a settled cycle). Each cell holds vctrl 0.4, 0.6 and 0.8 V:

  ======= ======================= =======================
  corner  before (ps)             after (ps)
  ======= ======================= =======================
  tt      3.45, 4.81, 4.75        3.20, 3.71, 2.19
  ss_hot  0.43, 1.33, 7.64        1.68, 2.35, 7.33
  ff_cold 0.92, 2.84, 3.46        1.31, 2.68, 2.45
  ======= ======================= =======================

  The model's on-time deck now converges at ss_cold (60.2 fC up and 60.1 fC down a cycle). At tt
  the pin moves the model's on-time by 0.4 % and its offset per volt of rail by 0.9 % (hand runs
  of the two decks with and without it). The model bench at ss_cold then stops in its fb path
  delay run at the low rail (1.09 V), where the 2 GHz converter output swings 0.71 V and fb's
  first edge comes at 10.6 ns, after that run ends. That is a separate failure and is not mended
  here.

Attempts
  1. Solver options alone, on the same equations (default options, KLU, ``itl1`` and ``itl6``
     of 1000). Each converged at some vctrl and failed at others, so none was kept.
  2. ``.nodeset`` of the same nodes at half the supply. The operating point still failed at vctrl
     0.4 and 0.6 V.
  3. ``.ic`` pins with dn set and up clear, the start that the operating point gave at tt. It
     converged at ss_cold and moved the figures at vctrl 0.6 V by 0.15 ps at tt and 1.47 ps at
     ss_hot, where the old start had both outputs on. No pin reproduces a start that differs by
     corner, so the bench takes the loop's start (cleared) instead.

Run
  Pump bench: ``signoff sim`` of ``benches/pump.sp`` at each corner and vctrl with
  ``--samples 0``, on the extracted pump and the other cells' schematics, the crossing corners
  from a copy of ``crossings/crossings.toml`` that names the pump's extraction, on 2026-12-21
  from 14:32 to 16:02 (``build/e8``). Model bench at ss_cold from a copy of
  ``signoff/towlok.toml`` with that corner added, from 15:14 (``build/e8/model_ssc_fix``). Hand
  decks in ``build/hand/e8``.
