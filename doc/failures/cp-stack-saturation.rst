Pump stacks out of saturation
=============================

Block
  ``cp``, output stacks and replica (``MPOUT``, ``MPSW``, ``MPOUTC``, ``MNOUT``, ``MNSW``,
  ``MNOUTC`` and their replica and dump copies).

Symptom
  ``benches/cp_headroom.sp`` on the schematic finds both mirrors in triode at every one of five
  corners (tt, ss_hot, ff_cold, ss_cold, ff_hot) and the up mirror 374 to 578 mV short of
  saturation at code 15. The up current at code 15 falls short of the down current by up to
  23.8 % (ss_hot, vcp 0.8 V, 1.14 V) and 23.5 % at ss_cold. The table is in "Pump headroom".

Cause
  At code 15, vcp 0.8 V and 1.14 V the 8 um up switch takes most of the 0.34 V left for the up
  stack, so the amplifier drives ``vpg`` to its rail and still cannot bring ``rep`` to vcp. The
  down mirror is 8 to 28 mV short of saturation at tt and code 8, and 56 to 209 mV at the worst
  point of each corner, because the cascode gate ``ibo`` leaves ``dnm`` too low once the switch
  has taken its drop.

Attempts
  Each attempt is a netlist copy, run with the headroom deck at the five corners and with the
  pump bench (``benches/pump.sp``, signed figures at vctrl 0.4, 0.6 and 0.8 V, fb late positive).
  The ss_cold bench figures use the solver aid of "Charge of the floating cascode sources" and
  compare designs only.

  1. Up stack wider: ``MPOUT`` 72 units (was 24), ``MPSW`` and ``MPDUMP`` 16 um (8 um),
     ``MPOUTC`` and ``MPDUMPC`` 48 units (24), and the replica at half of each. Code 15 came within
     0.26 to 1.24 % at the five corners, and the up mirror's worst margin rose to -40 to -120 mV.
     The pump bench read 2.7, -3.9 and -14.5 ps at ss_hot, -8.3, -13.1 and -16.8 ps at ss_bcs,
     and -12.3, -17.8 and -22.9 ps at ss_cold, so ss_cold missed 20 ps. Without the wider
     cascodes the bench read -22.0 ps at ss_bcs, 0.8 V. With the wider mirror alone code 15 was
     still 16.9 % short at ss_hot.
  2. As 1, with the down switch and cascode twice as wide (``MNSW``, ``MNDUMP`` 8 um,
     ``MNOUTC``, ``MNDUMPC`` 96 units, ``MNREPS``, ``MNREPC``, ``MNDNS`` and ``MNDNC`` scaled
     with them). The larger down cascode source returns more charge and balances the up side's.
     The bench read -5.3, -11.0 and -16.9 ps at ss_cold, but 10.3, 3.8 and -1.6 ps at tt and
     10.2, 0.5 and -12.8 ps at ss_hot. A first run of this step without the reference copy
     (``MNDNS``, ``MNDNC``) scaled raised the down current at tt by 7 to 9 % at code 8 and 23 to 33 % at code 15,
     and its figures were dropped.
  3. As 2, with the down switch and cascode three times as wide (``MNSW``, ``MNDUMP`` 12 um,
     ``MNOUTC``, ``MNDUMPC`` 144 units, ``MNREPS`` 6 um, ``MNREPC`` 72, ``MNDNS`` 1 um, ``MNDNC``
     12). Code 15 came within 0.49 to 1.32 % at the five corners, and the down mirror's worst
     margin rose to 11 to 61 mV except -18 mV at ff_hot, with the down cascode at -3 mV at
     ss_hot. The up mirror stayed in triode (-27 to -93 mV), and so did the up cascode at ss_hot
     and ff_hot (-19 and -54 mV). With nominal
     devices the pump bench read 8.5, 1.8 and -3.7 ps at tt, 12.3, 1.3 and -11.9 ps at ss_hot,
     1.2, -4.6 and -8.5 ps at ss_bcs, -1.7, -7.0 and -12.5 ps at ss_cold and 4.8, -1.5 and
     -14.3 ps at ff_hot. The mismatch run at tt (10 samples) then read 21.07 ps in sample 9 at
     0.4 V, against the limit of 20 ps (14.03 ps in the last CI run, on the extracted pump),
     because the nominal figure at 0.4 V moved from 0.9 to 8.5 ps.

Status
  Out of reach at the hot corners, and the schematic is unchanged. With 430 uA in a 0.26 um pmos
  the kit's PSP model gives a saturation voltage of at least about 0.14 V at 125 C however wide
  the device (0.163 V at 614 um, table in "Pump headroom"), so at vcp 0.8 V and 1.14 V the mirror
  and the cascode alone need 0.28 to 0.33 V of the 0.34 V before the switch takes its drop.
  Three more stacks were tried after the attempts above, and each left the static phase error
  worse than the committed pump's:

  4. A mirror and a steering pair on gate rails (failure note "Current-steering output
     stacks"): within 74 mV of saturation everywhere, code 15 within 0.61 %, but -47 to -57 ps
     at ss_cold.
  5. A mirror and cascode with the switches on the cascode drain and a buffered dump node
     (failure note "Switches above the cascodes: static error at the ends of the vcp range"):
     up stack 7 to 42 mV short at the hot corners, code 15 within 0.81 %, -29.44 ps at ss_hot
     and vctrl 0.8 V, and 31.78 ps in the mismatch run at tt.
  6. The committed stacks with the up cascode gates lowered by a second resistor: code 15
     within 2 %, up mirror -29 to -172 mV, but 20.19 ps at ss_cold and 17.67 ps at tt, vctrl
     0.8 V, because the cascode no longer cuts off between pulses ("Pump headroom", Other stacks
     tried).

  The pending rows ``pump-stack-saturation`` and ``pump-code-15`` held the pump's figures at the
  time. The coded cascode gate of design review E9 then closed code 15 (failure note "Up cascode
  gate from a coded branch"), and ``pump-stack-saturation`` now holds the up cascode's shortfall
  at the hot corners with the figures of "Pump headroom".

Run
  Hand runs in ``build/hand/`` of the working copy, 2026-12-21 from 14:55: the headroom deck
  (``runs/hr_VARIANT_CORNER``) and the pump bench (``runs/bench_nors_VARIANT_*`` and
  ``runs/bench_rs_VARIANT_ss_cold_*``) on the netlist variants ``cp_w1``, ``cp_w3``,
  ``cp_w4``, ``cp_w7`` and ``cp_w8.spice`` made by ``variant.py``. Attempt 3 was also drawn in
  the schematic for its mismatch run,
  ``signoff sim signoff/towlok.toml pump --corner tt --samples 10 --schematic -j 3``
  (``build/a_w8_mc_tt``, 9.5 minutes), whose nominal figures agree with the hand runs to the last
  digit. The schematic was then put back. Attempt 6 is hand runs of 2026-12-21 from
  18:15 in another working copy (``runs/hr_q36_*`` and ``runs/pb_q36_*`` on ``cp_q36.spice``, with
  ``runs/pb_base_*`` on the committed netlist beside them).
