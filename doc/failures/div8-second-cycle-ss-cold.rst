div8: the twist's fold missed at ss with a long clock high phase
================================================================

Block
  ``div8``, the and-or-invert twist that breaks the Johnson ring's second cycle (see the failure
  note on div8's second cycle).

Symptom
  At ss_cold (ss, 1.14 V, -40 C, worst-case passives) an ideal 2 GHz clock behind 200 ohm, with
  66 ps edges and 270 ps high, that starts 1.7 ns after the supply, with div8's reset let go at
  2 ns, left the ring in its second cycle (three fb edges in eight clocks) for the whole 40 ns run.
  At tt the same start reached the count at its first edge. ``div8_states`` at ss_cold read
  ``join_cycles`` = 3, because every state there is loaded with the clock low and its fold acts
  before the first edge.

  The same start on the old ring (schematic, hand runs) gave:

  ========== ================================= ===============================
  corner     pulse width at the top (ps)       fb
  ========== ================================= ===============================
  tt         270                               count from the first edge
  ss_hot     270                               second cycle, whole run
  ss_cold    300, 270, 250, 230, 210           second cycle, whole run
  ss_cold    200                               count after 7 edges
  ss_cold    190, 184                          count after the fold at 1100
  ff_cold    270                               count after the fold at 1100
  ff_hot_low 270                               count after the fold at 1100
  ss_bcs     270                               second cycle, whole run
  ff_wcs     270                               count after the fold at 1100
  ========== ================================= ===============================

  div2 driven by a 4 GHz stand-in of the oscillator (0.25 V swing, 50 ohm) gives a clock that is
  high for 266 ps of its 500 ps at half the supply at ss_cold (251 ps at tt). With that clock, a
  supply step and div8 let go at 2 ns, the old ring stayed in the second cycle at ss_cold. With
  the supply ramped over 0.5 ns instead, both rings started on the count at ss_cold and tt, so
  that start does not test the fold.

Cause
  The product term took ``fourth_latch``, which holds not ``q3`` only while the clock is low. In
  the high phase after the edge into 1000 or 1100 it still holds the old, low value, so when
  ``q4`` fell the twist first rose and discharged ``first_latch``. The low phase then had to
  carry three gates in turn: ``fourth_latch`` up, ``twist`` down and ``first_latch`` up through
  its three series PMOS. At ss_cold with the 270 ps clock, in the fold of state 1000 (times at
  half the supply):

  ========================== ========
  event                      time (ns)
  ========================== ========
  clock rises into 1000      4.238
  ``q4`` falls               4.285
  ``twist`` rises            4.444
  ``first_latch`` falls      4.547
  clock falls                4.574
  ``fourth_latch`` rises     4.638
  ``twist`` falls            4.716
  clock rises                4.739
  ========================== ========

  ``first_latch`` had only begun to rise when the clock rose, the first flop stored 0 and the
  ring went on to 0011. The bench's own clock (40 ps edges, 210 ps high) leaves about 250 ps of
  low phase, and the fold fitted. The flops' internal nodes are not the cause: with this clock the
  ring also stays in the second cycle from 0000 loaded on ``q1`` to ``q4`` with the reset held
  over the first edge, where every internal node starts from the operating point of that state.

Fix
  The product term takes a static ``q3_inverse`` from a new inverter on ``q3`` (0.6 um PMOS,
  0.3 um NMOS), so ``twist = not(q4 or (q1 and q3_inverse))``. In states 1000 and 1100,
  ``q3_inverse`` rises with ``q3``'s fall right after the edge, ``twist`` stays low and
  ``first_latch`` stays high, so the fold takes no time from the low phase. The count is
  unchanged, because ``q3`` is high in the one count state (1010) where ``q1`` is high and ``q4``
  low. ``fourth_latch`` no longer drives the twist gate, and ``q3`` gains the inverter's gate.
  ``q2``, the output buffer and the detector's replica are unchanged. fb's timed rise after the
  clock is unchanged to 0.01 ps at tt, ss_cold and ff_cold (80.19, 107.37 and 62.43 ps, the
  ss_cold figure with the 184 ps pulse on which both rings count), and its fall moves by 0.04 ps
  at most.

  With the same start the new ring reaches the count at every corner of the table above, and at
  ss_cold with pulses of 184 to 300 ps. With the 330 ps pulse (104 ps of low phase) the second
  flop misses its input and the new ring divides by 9 at ss_cold, where the old one divides by
  10. That is the flops' own limit, not the fold's.

  div2 into the new ring at ss_cold with a supply step found no operating point, and with
  ``.option rshunt=1e12`` added (to both rings) the new ring went from 1100 to 1001 and counted,
  while the old one went on to 0001 and stayed in the second cycle.

  ``div8_states`` now also runs two starts out of reset, with the clock of the symptom (66 ps
  edges, 270 ps high) and the reset held over the first clock edge: one from 0000 and one with
  every ``q`` at half the supply. It prints ``join_start_cycles``, the larger of the two, counted
  from the start like ``join_cycles``. fb is not judged before the first edge, where the start
  from half the supply can leave it undecided.

  ========================== ==== ============= ===================
  corner                     ring join_cycles   join_start_cycles
  ========================== ==== ============= ===================
  ss_cold                    old  3             33 (never joins)
  tt, ss_hot                 old  3             33 (never joins)
  ff_cold                    old  3             4
  ss_cold                    new  3             4
  tt, ss_hot, ff_cold        new  3             4
  ff_hot_low, ss_bcs, ff_wcs new  3             4
  ========================== ==== ============= ===================

  The old ring also misses the fold at tt with this clock. The hand run at tt in the Symptom's
  table started on the count and never reached 1000 or 1100.

  The planted fault ``div8_plain_twist`` still applies to the new schematic. A hand run of the
  bench with it gives ``join_cycles`` = 33 and ``join_start_cycles`` = 33 at tt, ss_hot and
  ff_cold, with 8 of the 16 states and both starts never joining.

  The pump bench at tt (``static_phase_error_ps``, extracted pump, schematic div8) is unchanged
  within 0.001 ps:

  ===== ========== ==========
  vctrl old div8   new div8
  ===== ========== ==========
  0.4   1.32395    1.3242
  0.6   1.77756    1.7778
  0.8   0.72946    0.72876
  ===== ========== ==========

  ``benches/blocks/div8_fmax.sp`` at ss_hot reads a ratio of 8 up to 3.4 GHz, 9 at 3.6 and
  3.8 GHz and 10 at 4.0 GHz with either ring.

Run
  Hand runs of div8 with the detector as load and the ideal clock behind 200 ohm, and of div2
  into div8, on the schematic netlists, 2026-12-21 from 20:22 to 20:29. ``signoff sim`` of
  ``div8_states`` on the schematic at tt, ss_hot and ff_cold (``signoff/towlok.toml``) and at
  ss_cold, ff_hot_low, ss_bcs and ff_wcs (``crossings/crossings.toml``) from 20:29 to 20:33, and
  ``signoff sim`` of the pump bench at tt from 20:33. Hand runs of the same decks with the old
  ``div8`` (div8_states at ss_cold, tt, ss_hot and ff_cold, pump at tt) and with the planted fault (div8_states at tt,
  ss_hot and ff_cold), and of ``div8_fmax`` at ss_hot, from 20:31 to 20:44.
