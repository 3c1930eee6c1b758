Up mirror out of drain voltage at code 15
=========================================

Block
  ``cp``, up-side stack (``MPOUT``, ``MPSW``, ``MPOUTC``).

Symptom
  ``benches/cp_icp.sp`` at tt, code 15: the up current falls short of the down current by
  3.0 % at vcp 0.6 V and 10.1 % at 0.8 V with vdd at 1.14 V, and by 4.7 % at 0.8 V with
  vdd at 1.2 V. At ss_hot (1.14 V) it is 14.8 % short at 0.6 V and 21.2 % at 0.8 V, and
  8.7 % at 0.8 V with vdd at 1.26 V. Codes 0 and 8 stay within 0.26 % at tt over 0.4 to
  0.8 V and 1.14 to 1.26 V.

Cause
  The up cascode gate ``pcas`` is set by a fixed 9.4 uA in ``RP`` and does not follow the
  code. At about 430 uA the 8 um up switch drops 0.15 V (0.21 V at ss_hot), and the
  cascode source sits about 0.5 V above ``pcas``. ``upm`` rises to 1.115 V at vdd 1.14 V,
  ``MPOUT`` keeps 25 mV, the amplifier pulls ``vpg`` to 0.01 to 0.12 V, and ``rep`` is no
  longer held at vcp. At 1.14 V and vcp 0.8 V the stack has 0.34 V for the mirror, the
  switch and the cascode, and the switch alone takes most of it at code 15.

Attempts
  Each was run on a netlist copy with the committed detector and dividers, against
  ``cp_icp`` at 1.14 V and the pump bench at ss_hot.

  1. Up switches and their dump and replica copies twice as wide (16 um), ``RP`` 48 um
     (0.23 V of margin) and ``MPC`` 8 units to bring code 8 back to 300 uA. Code 15 came
     within 0.5 % at every corner and supply, but the pump bench at ss_hot read 15.3, 19.4
     and 27.6 ps at vctrl 0.4, 0.6 and 0.8 V against 0.8 ps before. With the switch off
     the output cascode's source floats, and the lower ``pcaso`` lets it discharge into
     vcp within 0.5 ns, so the charge that the floating nodes return each cycle no longer
     cancels between the two sides.
  2. The wider switches alone, with ``RP`` unchanged: code 15 still 1.6 % short at ss_hot,
     0.8 V, and the pump bench read 15.5 ps at ss_hot, 0.8 V. ``RP`` alone at 48 um read
     5.5 ps at ss_hot, 0.4 V, and at 56 um left code 8 1.6 % off at ss_hot, 0.8 V.
  3. A gate for the output and replica cascodes that falls with the code above 8 (three
     switched sinks from ``nb`` through ``RPCO``), so that code 8 keeps its operating point.
     Code 8 was unchanged, but code 15 stayed 3.6 to 5.5 % short at ss_hot, 0.8 V: with the
     8 um switch taking 0.21 V, the mirror and cascode share 0.13 V.

Status
  Open. The schematic is the committed one. Code 15 needs a wider up switch, and that needs
  the floating cascode sources held (or the detector's edges balanced for the larger gate
  load) before the static phase error allows it. The mean of up and down that
  ``towlok.pump.icp_per_code`` gives at ss_hot compresses above code 11 (337.7 uA at code
  12, 369.6 uA at code 15, 267.2 uA at code 8), and the trim table is generated from it.

Run
  ``benches/cp_icp.sp`` by ``benches/blocks/run`` at tt, ss_hot and ff_cold, and
  ``benches/pump.sp`` on the variant netlists at ss_hot. The first attempt was also run
  through ``signoff sim signoff/towlok.toml pump --corner ss_hot --samples 0``.
