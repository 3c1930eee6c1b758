pfd: mismatch run over 20 ps after the converter replica was added
==================================================================

Block
  ``pfd``, ``cp``, ``bias`` and ``div8``, as wired in ``benches/pump.sp``.

Symptom
  The mismatch run at tt (``signoff sim signoff/towlok.toml pump --corner tt --samples 10``,
  schematic) gave 21.19 ps for sample 9 at vctrl 0.4 V and 20.06 ps for the same sample at
  0.6 V, against 20 ps. The worst of the 30 runs had been 12.5 ps before the converter replica
  went into the reference path and the twist gate into div8.

Cause
  The replica is not the cause. The bench times the reference at ``ref_late``, after the
  replica, so the replica's delay and its spread lie outside the span that it measures. The
  figure moved because ngspice draws every transistor's mismatch from one seeded sequence in
  netlist order. The twist gate's four new transistors come ahead of every other cell and the
  replica's ten ahead of the pump, so the later devices now get other draws, and sample 9 of this
  netlist is another circuit than sample 9 of the old one.

  Hand runs of the bench's own deck at vctrl 0.4 V (schematic, in ``build/spe/hand/``) show it.
  The figures are signed here (fb minus reference at zero net charge). Scaling keeps the order
  of the draws, and the nominal run of each scaled deck separates its systematic shift from its
  random part:

  ================================================================ ========= ========= =========
  deck                                                             sample 9  nominal   random
  ================================================================ ========= ========= =========
  as netlisted                                                     +21.19    +1.14     +20.05
  replica's ten new transistors at twice their width and length    +21.59    +1.61     +19.98
  replica flop and buffer (5) at twice their width and length      +26.99    +7.17     +19.82
  detector's 40 core transistors at twice their width and length   +9.00     -16.88    +25.88
  core's two flops (12 transistors) at twice width and length      +22.55    -1.04     +23.59
  reset gate and enable (8) at twice their width and length        +20.49    -1.22     +21.71
  output branches' first inverters and pass gates (8) doubled      -7.15     -32.79    +25.64
  ================================================================ ========= ========= =========

  Two more decks of sample 9 keep every device as drawn. With one idle, tied-off transistor
  ahead of the cells, which changes nothing but the order of the draws, the error is +2.55 ps.
  With the pump's transistors free of mismatch (the pump is drawn last, so no other draw moves)
  it is +12.03 ps. If the parts add, about 9 ps of sample 9's error is the pump's and about 11 ps
  that of the detector, div8 and the bias. Decks that free a block ahead of the pump from
  mismatch move every later draw, because such a transistor takes no number from the sequence,
  so they are not used.

  The row has little margin over the draws. The magnitudes of samples 1 to 10 at vctrl 0.4 V have
  an rms of 10.8 ps in the signoff run, and 5.45 ps in a second draw of ten samples
  (``--seed 2``, ``build/spe/seed2_04``, worst 9.74 ps in sample 20006), against 1.14 ps with
  nominal devices. The old netlist's sample 9 reads +7.03 ps.

Fix
  Open. Larger devices in the replica, the change first tried since the replica is the only part
  of the reference path that changed, leave the random part where it was (second and third rows) and would
  load the path and draw more current, so the replica keeps its sizes. Doubling the width and
  length of the detector's core does not help either. It moves the nominal figure by up to
  34 ps, and its random part grows, because the slower edges turn each threshold offset into
  more delay. A fix has to lower the spread of the detector's core and of the pump together, and
  it must be judged on the whole run, since every added or removed transistor ahead of those
  devices redraws every sample.

Run
  ``build/spe/hand/s9*`` and ``build/spe/hand/nom_*`` (each folder holds its deck, its
  ``cells.spice``, the kit's ``.spiceinit`` and ``run.log``), ``build/spe/seed2_04`` for the
  second draw. The nominal deck of the doubled output branches and inverters stopped with
  "timestep too small", so that variant is not in the table.
