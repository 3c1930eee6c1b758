Charge pump layout
==================

The pump (``xschem/cp.sch``) is the block of Towlok that is drawn. ``layout/cp.tcl`` is one Magic
script that places the kit's own device generators (``sg13_lv_nmos``, ``sg13_lv_pmos``, ``rppd``
and ``cap_cmim``) and draws the wires, ties and guard ring itself. ``make layout`` runs it and
writes ``build/layout/cp.gds`` and ``build/layout/cp.mag``, and ``make layout-plot`` draws
``doc/plots/cp_layout.png``. No step needs ngspice.

.. image:: plots/cp_layout.png
   :width: 60%

Floorplan
---------

The devices stand in rows of one kind, from the bottom up. Every row is a string of generator
calls (segments) that share diffusion inside a segment, with substrate or well ties between
segments no more than 30 um apart. The rows that carry the output path are centred on one
vertical axis, so that the down and up sides, their switches and the output lie above each other.

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
   * - 1, nmos 1/0.5
     - ``MNIB``, ``MNM``, ``MNTAIL``, ``MNBT``, ``MNBO``, ``MNBK``
   * - 2, small nmos
     - ``MNIBC``, ``MNS3`` to ``MNS0``, ``MNLD1``/``MNLD2``, ``MNINV``, ``MNBP``, ``MNBG``, ``MNBIV``
   * - 3, down mirror (axis)
     - ``MNOUT``, ``MNREP``, ``MNDN``
   * - 4, down switches (axis)
     - ``MNDNS``, ``MNREPS``, ``MNDUMP``, ``MNSW``, ``MNDUMP``
   * - 5, down cascodes (axis)
     - ``MNDNC``, ``MNREPC``, ``MNDUMPC``, ``MNOUTC``, ``MNDUMPC``, then ``MNTG``, ``MNINP``/``MNINN``, ``MNBI1``/``MNBI2``
   * - 6, up cascodes (axis)
     - ``MPREPC``, ``MPDUMPC``, ``MPOUTC``, ``MPDUMPC``, then ``MPTG``, ``MPINP``/``MPINN``
   * - 7, up switches (axis)
     - ``MPREPS``, ``MPDUMP``, ``MPSW``, ``MPDUMP``
   * - 8, up mirror (axis)
     - ``MPOUT``, ``MPREP``
   * - 9, pmos 1/0.5
     - code bank ``MPKB``, ``MPK3`` to ``MPK0``, then ``MPC`` and ``MPTAIL``
   * - 10, small pmos
     - ``MPCC``, ``MPLD1``/``MPLD2``, ``MPINV``, ``MPBL1``/``MPBL2``, ``MPBD``, ``MPBO``, ``MPBK``, ``MPBIV``
   * - 11 to 13, rppd
     - ``XRIBO``, ``XRPCO``, then ``XRP``, ``XRN`` and ``XRZ``, drawn straight (``b=0``)
   * - top, cap_cmim
     - ``XCIBO``, ``XCPCO``, ``XCC``, ``XCG``, ``XCB``

The pmos rows sit in one n-well, tied to vdd by n+ ties in every row. A p+ guard ring on vss
encloses the whole cell, and the nmos rows carry p+ ties on the same vss, so the cell has one
ground. Every port of the subcircuit is labelled on its Metal3 trunk in the top cell.

Matching
--------

Each letter of a mirror pattern is one drain column shared by two fingers, between source
columns on the rail. Each mirror row is two halves, the second the mirror image of the first,
with a tie between them on the axis.

.. list-table::
   :header-rows: 1

   * - Devices
     - Half pattern
     - Letters
   * - ``MNOUT`` / ``MNREP`` / ``MNDN`` (3.2/0.52)
     - ``OROOROOROOROOROORON``
     - O ``dnm``, R ``dnr``, N ``xnd``
   * - ``MPOUT`` / ``MPREP`` (3.2/0.26)
     - ``OROOROORO``
     - O ``upm``, R ``upr``
   * - code bank (1/0.5, one array)
     - ``B3B23132B3B``, then the single ``MPK0`` finger
     - B ``MPKB``, 3 to 1 ``MPK3`` to ``MPK1``

The amplifier's input pairs and loads, and the preset buffer's pair ``MNBI1``/``MNBI2``, are
split into two halves each and drawn ABBA in one segment, whose source columns (tail or rail)
the two devices share. The output
switch stands between two halves of its dump switch, and the output cascode between two halves
of its dump cascode, on both sides, so the dump side is the mirror image of the output side.

Every matched segment ends in one dummy finger at each side. Its gate is tied to the column it
shares, so it is off, and LVS drops it as a shorted device. Note that a dummy whose gate sits on
the mirror gate is a live device to LVS (failure note "Pump dummies kept as devices by LVS").

Wiring
------

Every source, drain, gate and tie column leaves its row on a Metal1 stub to a Metal2 track in
the channel beside the row, one track per net and row. One vertical Metal3 trunk per net joins
its tracks. vss and vdd have trunks at both edges of the cell, and their tracks run the full
width. The capacitors reach their trunks through Metal5 and TopMetal1 tabs below each
capacitor, with a via stack down to Metal3.

The output ``vcp`` leaves the down and up cascodes on the two tracks in the middle of the channel
between rows 5 and 6, each with a grounded track on its outer side. The devices on ``vcp`` (the
preset gate, the amplifier's input pairs and the preset buffer's pair) stand right of the dump
cascodes in the same two rows. The preset gate joins the output tracks, and the input pairs see
``vcp`` on a gate track between two grounded tracks, below row 5 and above row 6. One Metal3 trunk, 67.6 um from the cell's left edge and
32.4 um long over the output cascodes, joins the four tracks, with a grounded Metal3 trunk 0.6 um
on each side over its whole length. The four ``vcp`` tracks are 46, 50, 24 and 20 um long. The
switch drives (``dn``, ``dnb``, ``up``, ``upb``) stay in the channels on the far sides of the
switch rows, 16 um or more from any ``vcp`` wire, and their trunks do not reach the cascode rows.

Magic writes no EXTBlock (111/0) over ``rppd``, so ``layout/extblock.py`` adds it over each
resistor's p+ implant after Magic has written the GDS, as the kit's own cell draws it. Resistors
are drawn with ``bar 0`` and no guard ring of their own.

Results
-------

The figures below come from the layout of ``make layout``, from
``signoff extract signoff/cp.toml cp`` on 2026-12-21 at 18:42 and from
``signoff run signoff/cp.toml`` from 18:43 (SIGNOFF PASS), with the replica compensation
of ``XCC`` (50 x 50 um), ``XRZ`` (7 um) and ``XCG`` and the amplifier's tails ``MNTAIL`` and
``MPTAIL`` at 2 and 4 fingers. Capacitances are extracted wiring capacitance (``Cw`` in
``build/extracted/cp.spice``), without the junctions, which the device lines carry.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - DRC, KLayout deck of the kit
     - 0 errors
   * - LVS against ``build/netlist/cp.spice``
     - match
   * - Cell size
     - 178.0 x 219.0 um (``cp.area_um2`` = 38997)
   * - Wiring capacitance (``cp.wiring_fF``)
     - 1543 fF
   * - ``vcp``
     - 125 fF (62 to vss, 27 to ``upo``, 21 to ``dno``)
   * - ``nd``
     - 100 fF
   * - ``vpg``
     - 135 fF (55 to vdd, 49 to vss)
   * - ``rep``
     - 74 fF (16 to ``dnrc``, 16 to ``uprc``)
   * - ``ccz`` (between ``XCC`` and ``XRZ``)
     - 35 fF
   * - ``pcas``
     - 40 fF
   * - ``ib``
     - 51 fF
   * - ``dn``, ``dnb``, ``up``, ``upb``
     - 1.3, 1.8, 3.1, 2.0 fF
   * - ``vcp`` or ``rep`` to any of the four drives
     - none extracted

The planted fault ``tests/faults/cp_cascode_width.patch`` draws ``MNOUTC`` with 1.5 um fingers,
and LVS must refuse it (``[[fault]]`` in ``signoff/cp.toml``). The faults check of the same run
passed. On a patched copy of the project, ``signoff run signoff/cp.toml --only lvs`` reported
``XMNOUTC`` with W = 72 um in the layout against 76.8 um in the schematic.
