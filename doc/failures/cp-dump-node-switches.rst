Switches above the cascodes: static error at the ends of the vcp range
======================================================================

Block
  ``cp``, output stacks with the steering switches on the cascode drains (``upx``, ``dnx``), the
  dump node ``dump`` and its buffer (``MNF*``, ``MPF*``, ``XCD``).

Symptom
  Each side was rebuilt as mirror, cascode and a pair of switches on the cascode drain, one to
  vcp and one to ``dump``, which a complementary unity-gain buffer holds at vcp. No cascode
  source floats, code 15 comes within 0.17 % of the down current (0.81 % at ff_hot), and the
  amplifier's phase margin is 53.3 to 64.4 degrees. A 200 ps offset held for four reference
  cycles moves ``dump`` by 25 mV in the first cycle and by 37 mV at most (tt, 0.6 V), and by
  40 mV at most at ss_hot, 0.8 V. The static phase error of the pump bench
  (schematic, nominal devices, fb late positive) still misses 20 ps at vctrl 0.8 V:

  ===========  ========  ========  =========
  corner       0.4 V     0.6 V     0.8 V
  ===========  ========  ========  =========
  tt           +5.32     -3.06     -14.97
  ss_hot       -1.21     +2.21     -29.44
  ff_cold      +7.98     -3.05     -9.49
  ss_cold      -23.94    -1.72     no value
  ff_hot_low   +16.98    +1.24     -16.12
  ===========  ========  ========  =========

  At ss_cold and 0.8 V the bench found no operating point, also with ``rshunt=1e12`` added,
  although the pump and bias alone find one there with both sides dumping. The charge slope
  reads 257 to 521 uA against a code 8 current of about 285 uA at tt.


Cause
  1. Every cascode drain moves from ``dump`` to vcp at the start of each pulse, so any offset
     of ``dump`` against vcp becomes charge on vcp. With an ideal source in place of
     ``dump`` at vctrl 0.6 V and tt, 10 mV more on that source moved the zero from -4.71 to
     +7.52 ps (attempt 2's netlist), about 1.2 ps per mV. The complementary buffer holds
     ``dump`` 8 to 14 mV above vcp at 0.4 V and 6 to 9 mV below it at 0.8 V (operating points
     with both sides dumping, tt, ss_hot and ff_hot). At each end of the range one half of the
     buffer has its tail starved, and its load mirror still passes an error current into
     ``dump`` (with 0.26 um loads, at tt and 0.8 V, the pmos half's nmos mirror gave 7.9 uA
     against 4.5 uA in its diode). Longer loads and a tail twice as large moved the offsets
     by 2 to 3 mV only.
  2. With the ideal source the bench still read -12.22, -4.71 and -5.48 ps at tt, so the
     switches add a part of their own that is not yet explained. In a variant with one device
     per switch and 321 uA at code 8, the pump alone with ideal state pulses
     (``benches/pump_alone.sp`` as a hand deck) gave 7.0 to 7.7 fC more on one side for each
     20 ps of its pulse, against 6.4 fC from the current, so the charge is not linear in the
     pulse width near zero offset.
  3. The up stack has 0.34 V at vcp 0.8 V and 1.14 V for mirror, cascode and switch. The
     kit's PSP model gives the lv pmos a saturation voltage of at least 0.109 V at 27 C,
     0.140 V at 125 C and 0.084 V at -40 C, even in weak inversion. At 125 C mirror and
     cascode alone need 0.28 V, so with a 25 mV switch drop both stay 7 to 9 mV short at
     ss_hot with twice the old widths (``MPOUT`` 192 units, ``MPOUTC`` 96). At ff_hot the
     cascode gate tap leaves ``MPOUTC`` 42 mV short. The up current then depends on its drain
     voltage, which the switch changes at each edge, and the bench's worst figure (ss_hot,
     0.8 V) sits where both up devices are out of saturation.

Attempts
  Hand decks on netlist variants, each run with the headroom deck and with the pump bench.
  Figures are signed (ps) at vctrl 0.4, 0.6 and 0.8 V.

  0. Pmos up switches (96 um) and nmos down switches (24 um) driven by the detector's own
     2u/1u inverters: -113.60, -69.26 and -65.29 ps at tt. The detector output on the pmos
     dump switch reached 0.46 V in its 180 ps pulse. Two-inverter drivers inside the pump were added for every
     later attempt.
  1. The same switches with the drivers (``cp_H2``): -3.43, -8.07 and -23.54 ps at tt,
     -2.23, -8.98 and -35.60 ps at ss_hot, -2.12, -5.66 and -15.15 ps at ff_cold. A single
     device per side has no drive at one end of the range (the nmos down switch has 0.34 V
     of gate drive at 0.8 V), and the two sides then switch at different points of the edge.
  2. Equal transmission gates on both sides and both destinations, 64 um pmos and 24 um nmos,
     so that every driver sees the same load (``cp_T1``): +10.70, -1.93 and -18.92 ps at tt,
     +5.52, +3.71 and -37.28 ps at ss_hot.
  3. As 2, with the buffer's input pairs 0.5 um long, its loads 2 um long and its tails
     twice as large (``cp_T6``, drawn in the working copy's schematic with the compensation below): +5.32,
     -3.10 and -14.99 ps at tt, -1.11, +2.26 and -29.41 ps at ss_hot. Shared drains
     (``ng=2``) on the cascodes and gates changed the tt figures by 1.6 ps at most.

  The compensation was set again for the wide ``MPOUT``: ``XCC`` 50 um square and ``XRZ``
  2 um long. With the old 34 um and 10 um the margin was 15.5 to 21.8 degrees.

Status
  Not adopted, and the committed schematic keeps the switches below the cascodes. Attempt 3
  was drawn in a working copy's schematic for the sign-off runs below. Its static error at vctrl
  0.8 V is over 20 ps at ss_hot, and the mismatch run at tt (10 samples) reads 31.78 ps at worst (sample 6, 0.8 V),
  with 5 of its 30 figures over 20 ps. A mend needs a buffer whose offset stays within
  about 1 mV over 0.4 to 0.8 V at 1.14 V, smaller cascode drain capacitance, and an
  explanation of the switches' own part. The up stack's headroom at 125 C is set by the
  model's saturation floor. From that floor, mirror and cascode would both reach 0 mV only at
  about four times the present widths (an estimate, not run).

Run
  Hand decks in ``build/e/hand/`` of the working copy, made by ``hand.py`` and ``gen.py``
  (variants ``cp_*.spice``, runs in ``runs/``), 2026-12-21 from 17:15. Sign-off runs of the
  schematic: ``signoff sim signoff/towlok.toml pump --corner tt,ss_hot,ff_cold --schematic
  --samples 0 -j 3`` (``build/e/pump_fin``, 3.6 minutes), ``signoff sim crossings/crossings.toml
  pump --corner ss_cold,ff_hot_low -j 3`` (``build/e/x_fin``, 2.3 minutes) and ``signoff sim
  signoff/towlok.toml cp_loopgain --corner tt,ss_hot,ff_cold --schematic -j 3``
  (``build/e/lg_fin``), and the mismatch run ``signoff sim signoff/towlok.toml pump --corner tt
  --samples 10 --schematic -j 3`` (``build/e/mc_tt``, 11.2 minutes).
