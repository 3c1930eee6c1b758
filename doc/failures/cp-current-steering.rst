Current-steering output stacks
==============================

Block
  ``cp``, output stacks, replica and a new pair of steering rails (``pl``, ``nh``). The trial
  was run on hand netlists only. The schematic is unchanged.

Symptom
  Each side was built as mirror, then a pair of equal steering devices with a common source
  (``upm``, ``dnm``), one to vcp and one to a dump. The on-level of the steering gates is a rail
  (``pl`` on the up side, ``nh`` on the down side) set by a low-density diode on a share of the
  code current, so the mirror keeps its drain voltage and no source ever floats. The DC headroom
  came close to the target, but the static phase error did not. With drivers that switch between
  the rails, the pump carried almost no charge in lock. With drivers that reach the rails through
  coupling capacitors, the pump bench read -6.1 to 5.6 ps at tt and -2.3 to 4.6 ps at ss_hot, but
  11.7 ps at ff_cold (0.4 V), -47 to -57 ps at ss_cold and 19 to 34 ps at ff_hot.

Cause
  The turn-on edge of every steering gate is driven from the rail that holds it on. An NMOS
  that pulls an up gate down to ``pl`` (0.41 to 0.60 V at code 8) has its source at ``pl`` and
  its body at vss, and a PMOS that pulls a down gate up to ``nh`` (0.68 to 0.79 V at code 8) has
  its source at ``nh``. At tt a 2 um NMOS with 1.2 V on its gate carries 40 uA with its source at 0.55 V and 847 uA
  with its source at vss, and a 2 um PMOS from 0.68 V carries 30 to 51 uA against 418 uA from
  vdd. The steering devices need 128 um (up) and 32 um (down) to keep their saturation voltage
  near the mirror's, so these edges take far longer than the 130 to 170 ps pulses of lock.

  Coupling capacitors make the edge fast, but they set the swing by a capacitor ratio while the
  swing that is needed, from vdd down to ``pl``, runs from 0.55 V (ff_hot) to 0.73 V (ss_cold). On
  attempt 3 below at ss_cold, the up gate stops 0.17 V above ``pl`` and the up side carries 0.3 fC
  a cycle in the pump-alone deck, against 41 fC on the down side. At ff_hot it overshoots and the
  up side carries the more charge.

  With both dumps on the rails, the charge of each side also moved with vcp. Zero-volt probes in
  the two output drains (pump-alone deck, tt, zero offset) read 49.8 fC a cycle on the up side at
  vcp 0.4 V and 40.4 fC at 0.8 V, and 41.1 and 48.3 fC on the down side. The output and dump
  devices cross at the slow tails of the gate swings, and their drain voltages differ by up to
  0.8 V, so the crossing moves with vcp. The same probes with the supply at 1.4 V, as a
  diagnostic only, gave the same change, so headroom is not the cause. Dumps that end on a node
  held near vcp removed most of it.

Attempts
  Sizes common to every attempt: ``MPOUT`` 96 units of 3.2 um by 0.26 um (replica 48),
  ``MPOUTC`` and ``MPDUMPC`` 32 units of 4 um by 0.13 um (replica 16), ``MNOUT`` 48 units as
  committed (replica 24, reference 4), ``MNOUTC`` and ``MNDUMPC`` 16 units of 2 um by 0.13 um
  (replica 8, reference 1), ``pl`` from a 3 um by 0.13 um PMOS diode on 8 units of ``MNOUT``
  (50 uA at code 8), ``nh`` from a 0.9 um by 0.13 um NMOS diode on the same current, and a
  30 um cmim on each rail. ``MPSW``, ``MPDUMP``, ``MNSW``, ``MNDUMP``, ``MPREPS``, ``MNREPS``,
  ``MNDNS`` and the ``ibo`` and ``pcaso`` filters were removed.

  1. Drivers between the rails: one inverter on the side's rails, then two and three stages with
     the last stage up to 64 um wide. The pump bench at tt, vctrl 0.6 V, read a charge slope of
     0.5 to 62 uA against 300 uA of pump current, and 10 to 81 ps of error, so the gates did not
     reach their on-level within a pulse.
  2. Two plain inverters and a full-swing inverter into a coupling cmim on each gate (12 um up,
     8.5 um down), with a weak inverter on the rails that holds the level. The pump bench read
     24.1, 0.0 and -24.0 ps at tt (vctrl 0.4, 0.6, 0.8 V), -4.0 ps at ss_hot, 5.3 ps at ff_cold
     and -58.1 ps at ss_cold (0.6 V). Steering devices twice as long, half the up mirror, half
     the up steering width, twice the down steering width or a lower ``nh`` each left the slope
     over vcp at 104 to 149 ps per volt at tt.
  3. As 2, with the dumps ending on a node ``dmp`` held at ``rep`` through 20 kOhm (rppd, 40 um)
     and a 30 um cmim, and the down capacitor at 9.2 um. The signed figures (ps, fb late
     positive) were:

     =========  ======  ======  ======  ===================
     corner     0.4 V   0.6 V   0.8 V   charge slope (uA)
     =========  ======  ======  ======  ===================
     tt         5.63    -0.40   -6.12   359 to 372
     ss_hot     4.55    -1.56   -2.33   317 to 325
     ff_cold    11.68   5.07    -0.15   436 to 447
     ss_cold    -47.22  -51.47  -57.31  343 to 347
     ff_hot     33.91   23.66   18.69   407 to 414
     =========  ======  ======  ======  ===================

     A faster input chain with stronger clamps brought ss_cold to within 4 to 12 fC a cycle in
     the pump-alone deck, but put tt and ff_hot 23 to 38 fC a cycle high. The ``dmp`` node
     also takes the off side's whole dump current into ``rep`` whenever one side is on alone, so
     the headroom deck read code 15 up to 20.7 % short. That is the hazard of "Switched-off
     currents steered into the replica node", and the pump's own replica does not survive it in
     acquisition.

  The error amplifier, with the committed compensation, read 38.5, 36.0 and 42.7 degrees at tt,
  45.5, 43.2 and 61.1 at ss_hot and 33.0, 31.0 and 32.0 at ff_cold (vctrl 0.4, 0.6, 0.8 V) on
  attempt 3. The compensation was not set again. In the pulse deck at tt, code 8, the whole
  deck drew 352 uA more than with the committed pump on attempt 2 (mostly the four coupling
  drivers) and 59 uA more on attempt 3, whose dumps put the two mirrors in series.

Status
  Open, and the schematic is unchanged. The headroom of the two-device stack is in "Pump
  headroom". The topology needs a gate drive that reaches an on-level of 0.4 to 0.8 V within
  about 50 ps at every corner, from rails that sink (``pl``) or source (``nh``) the charge of
  every gate edge, and a dump node that follows vcp without loading ``rep``. Neither was found
  within the kit's devices and the pump's current budget.

Run
  Hand decks in ``build/s/`` of a working copy, 2026-12-21 from 17:15: the netlists are made by
  ``gen.py`` from the committed schematic's netlist (``k1.spice`` is attempt 2, ``n2.spice``
  attempt 3), and ``hand.py`` runs the committed decks ``benches/pump.sp``,
  ``benches/pump_alone.sp`` (with output probes), ``benches/cp_headroom.sp`` and
  ``benches/cp_loopgain.sp`` with the kit's corner libraries and the schematic netlists of the
  bias cell, the detector and the divider (``r/pump_*``, ``r/al2_*``, ``r/hrd_*``, ``r/lg_*``).
  Each pump bench run took 0.9 to 1.2 minutes on one core. No ``signoff`` run was made, since
  the schematic was not changed.
