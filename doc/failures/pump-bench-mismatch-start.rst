Pump bench: no operating point for some mismatch samples at ss_cold
===================================================================

Block
  Pump bench (``benches/pump.sp``), the solver's path to its operating point through the bias
  cell's start-up. The circuit is not at fault.

Symptom
  The project row for the mismatch run at ss_cold and ff_hot runs 10 samples at vctrl 0.4, 0.6
  and 0.8 V. On the extracted pump (the other cells as schematics), 5 of the 30 runs at ss_cold
  found no operating point: samples 3 and 6 at 0.4 V, 2 and 5 at 0.6 V and 8 at 0.8 V. Each
  log reads ``spice3 gmin stepping failed``, ``source stepping failed``, ``Transient op failed,
  timestep too small`` and ``trouble with node "ref"``, with every node at NaN, so the row
  failed as not measured. Every run at ff_hot converged.

Cause
  The solver's homotopies fail, not a free node. With ``set ngdebug``, each of the five failing
  runs first fails the ten-step gmin ladder at 1e-5 or 1e-6 S. Source stepping then stalls at
  15.27 to 15.56 % of the supplies (vdd 0.174 to 0.177 V). Hand runs of sample 2 at 0.6 V, with
  every source set to a fraction of its value, show the bias cell's beta multiplier turning on
  just above that. Between 16 and 17 % ``xbias.drive`` goes from 0.026 to 0.187 V and
  ``xbias.pgate`` from 0.033 to 0.0005 V. Where mismatch makes that turn-on fold back, stepping
  along the supply cannot get past it. A fixed source ladder names ``xbias.pgate``,
  ``xbias.degen`` and ``ib_cp`` as the nodes that fail to converge. The node ``ref`` in the
  message is only the first node of a solution that is NaN throughout.

  Some nodes are still held only by leakage at the start. These are the detector's ``dn_arm``,
  ``dn_set_stack`` and ``reset_stack`` (fb is high at the start), the preset buffer's output
  ``pre`` and tail ``bt`` in the pump, and the output cascode sources ``upo`` and ``dno``.
  Pinning them changes which samples pass, but no set of pins that was tried made every run
  converge.

Attempts
  Each attempt was run as a 10 ps transient, which exercises only the operating point, on all 33
  runs at ss_cold (nominal devices and 30 samples). The table gives the runs still without an
  operating point:

  ============================================================================ ==========
  change to the deck                                                           failed
  ============================================================================ ==========
  none                                                                         5
  ``pre`` pinned at vctrl                                                      3
  ``pre``, ``upo`` and ``dno`` pinned at vctrl                                 2
  the same and ``dn_arm`` at vdd, ``dn_set_stack`` and ``reset_stack`` at 0 V  3
  every detector and divider node at its logic level                           2
  the same and ``pre``, ``upo`` and ``dno`` at vctrl (nominal 0.8 V failed)    3
  the extraction's five floating nets pinned at 0 V                            4
  ``.nodeset`` of the bias cell's nodes at their nominal values                3
  gmin ladder of 100 steps                                                     3
  fixed source ladder of 20 steps                                              33
  fixed source ladder of 100 steps                                             28
  dynamic gmin stepping (``gminsteps=1``)                                      0
  ============================================================================ ==========

  The runs that fail move from one change to the next, which fits a path that passes a fold by
  chance.

Fix
  The deck sets ``.option gminsteps=1 noopiter``, so ngspice takes dynamic gmin stepping. It ends
  at the usual gmin, and it changes neither the equations nor the measurement. Every operating
  point of the bench now converges by dynamic gmin stepping, where before each one needed the
  failed ladder and then source stepping. The bench's nominal figures move by 0.013 ps at most
  (ss_hot, 0.6 V), and the samples that ran before by 0.0032 ps at most. The signed zeros in ps
  (negative when fb is early) are:

  ======= ========== ============== ==============
  corner  vctrl (V)  before (ps)    after (ps)
  ======= ========== ============== ==============
  tt      0.4        +0.2520        +0.2517
  tt      0.6        -1.4455        -1.4453
  tt      0.8        -1.1677        -1.1679
  ss_hot  0.4        -1.1299        -1.1294
  ss_hot  0.6        -3.0233        -3.0105
  ss_hot  0.8        -6.8857        -6.8853
  ff_cold 0.4        +2.3166        +2.3170
  ff_cold 0.6        +0.3727        +0.3727
  ff_cold 0.8        -0.0798        -0.0792
  ss_cold 0.4        -9.2486        -9.2486
  ss_cold 0.6        -9.8060        -9.8060
  ss_cold 0.8        -7.5600        -7.5622
  ff_hot  0.4        -5.0809        -5.0808
  ff_hot  0.6        -6.3164        -6.3164
  ff_hot  0.8        -13.6464       -13.6463
  ======= ========== ============== ==============

  The five samples that failed now read -8.27 and -14.88 ps at 0.4 V, -12.66 and +2.69 ps at
  0.6 V and +2.24 ps at 0.8 V.

Status
  Closed for the bench. On the pump of that run the row missed on the circuit: at ss_cold
  sample 4 read 24.39, 24.56 and 21.71 ps at 0.4, 0.6 and 0.8 V, and sample 7 read 21.76 and
  21.00 ps at 0.6 and 0.8 V, and at ff_hot samples 2 and 4 read 26.33 and 25.05 ps at 0.8 V.
  The pump's own mend is in the failure note on the mismatch run at ff_hot and ss_cold.

Run
  ``signoff sim signoff/towlok.toml pump --corner ss_cold -j 3`` and the same at ff_hot, on the
  extracted pump and the other cells' schematics, before the change (2026-12-22 from 23:33, in
  ``build/helper_bench/base_*``) and after it (2026-12-23 from 00:01, in
  ``build/helper_bench/after_*``). The nominal figures come from ``signoff sim
  signoff/towlok.toml pump --samples 0 -j 3`` before (2026-12-22 from 23:45) and after (from
  23:58) the change, in ``build/helper_bench/check_before`` and ``check_after``. Hand decks of
  the attempts are in ``build/helper_bench/hand``.
