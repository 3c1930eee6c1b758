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
     - ``MNIBC``, ``MNS3`` to ``MNS0``, ``MNLD1``/``MNLD2``, ``MNLD3``/``MNLD4``, ``MNINV``, ``MNBP``, ``MNBG``, ``MNBIV``
   * - 3, down mirror (axis)
     - ``MNOUT``, ``MNREP``, ``MNDN``, ``MNCB``
   * - 4, down switches (axis)
     - ``MNDNS``, ``MNREPS``, ``MNDUMP``, ``MNSW``, ``MNDUMP``
   * - 5, down cascodes (axis)
     - ``MNDNC``, ``MNREPC``, ``MNDUMPC``, ``MNOUTC``, ``MNDUMPC``, then ``MNTG``, ``MNINP``/``MNINN``, ``MNBI1``/``MNBI2``
   * - 6, up cascodes (axis)
     - ``MPREPC``, ``MPDUMPC``, ``MPOUTC``, ``MPDUMPC``, then ``MPTG``, ``MPINP``/``MPINN``
   * - 7, up switches (axis)
     - ``MPCBS``, ``MPCBD``, then ``MPREPS``, ``MPDUMP``, ``MPSW``, ``MPDUMP``
   * - 8, up mirror (axis)
     - ``MPOUT``, ``MPREP``
   * - 9, pmos 1/0.5
     - code bank ``MPKB``, ``MPK3`` to ``MPK0``, then ``MPC`` and ``MPTAIL``
   * - 10, small pmos
     - ``MPCC``, ``MPLD1``/``MPLD2``, ``MPLD3``/``MPLD4``, ``MPINV``, ``MPBL1``/``MPBL2``, ``MPBD``, ``MPBO``, ``MPBK``, ``MPBIV``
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
   * - ``MNOUT`` / ``MNREP`` / ``MNDN`` / ``MNCB`` (3.2/0.52)
     - ``OROOROOROOROOROORON``, then one ``MNCB`` finger
     - O ``dnm``, R ``dnr``, N ``xnd``
   * - ``MPOUT`` / ``MPREP`` (3.2/0.26)
     - ``OROOROORO``
     - O ``upm``, R ``upr``
   * - code bank (1/0.5, one array)
     - ``B3B23132B3B``, then the single ``MPK0`` finger
     - B ``MPKB``, 3 to 1 ``MPK3`` to ``MPK1``

The coded branch's sink ``MNCB`` is one finger of the down mirror's unit at the inner end of each
half, next to the tie on the axis, so its two units share the mirror's centroid. Its switch and
diode copies ``MPCBS`` and ``MPCBD`` stand at the left end of the up switch row, beside
``MPREPS``, so ``pcbs`` stays in one channel.

The amplifier's input pairs, the preset buffer's pair ``MNBI1``/``MNBI2`` and each of the four
load mirrors (``MNLD1``/``MNLD2``, ``MNLD3``/``MNLD4``, ``MPLD1``/``MPLD2``, ``MPLD3``/``MPLD4``)
are split into two halves each and drawn ABBA in one segment, whose source columns (tail or rail)
the two devices share. The loads are 2 um long, in 2 um fingers in row 2 and 4 um fingers in
row 10.

The output switch stands between two halves of its dump switch, and the output cascode between two
halves of its dump cascode, on both sides, so the dump side is the mirror image of the output side.
On the up side every switch finger shares its drain column with its neighbour. ``MPSW`` (four 4 um
fingers) has two ``upo`` columns between three ``upm`` columns, each half of ``MPDUMP`` has one
``upd`` column between two ``upm`` columns, and ``MPREPS`` has one ``uprc`` column. The extraction
gives ``upo`` and ``upd`` the same junction, 3.04 um2 with 17.5 um of perimeter. The down switches
keep their two fingers around a shared ``dnm`` column.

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

The figures below come from ``make layout`` and ``make extract`` and from
``signoff run signoff/cp.toml -j 3`` on 2026-12-22 from 06:53 (SIGNOFF PASS), on the pump with
the up cascode gate ``pcasu`` from the coded branch and 16 um up switches. Capacitances are
extracted wiring capacitance (``Cw`` in ``build/extracted/cp.spice``), without the junctions,
which the device lines carry.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - DRC, KLayout deck of the kit
     - 0 errors
   * - LVS against ``build/netlist/cp.spice``
     - match, 78 devices and 14 ports
   * - Cell size
     - 178.0 x 225.0 um (``cp.area_um2`` = 40065)
   * - Joined extraction (``build/layout/cp_joined.spice``)
     - 511 fingers in 117 devices
   * - Wiring capacitance (``cp.wiring_fF``)
     - 1622 fF
   * - ``vcp``
     - 126 fF (62 to vss, 27 to ``upo``, 21 to ``dno``)
   * - ``dno``, ``upo``
     - 45 fF (21 to ``vcp``), 45 fF (27 to ``vcp``)
   * - ``nd``
     - 106 fF
   * - ``vpg``
     - 127 fF (54 to vdd, 47 to vss)
   * - ``rep``
     - 75 fF (16 to ``dnrc``, 16 to ``uprc``)
   * - ``ccz`` (between ``XCC`` and ``XRZ``)
     - 35 fF
   * - ``pcas``, ``pcasu``
     - 31 fF, 37 fF
   * - ``ib``
     - 53 fF
   * - ``dn``, ``dnb``, ``up``, ``upb``
     - 1.3, 1.8, 3.0, 2.5 fF
   * - ``vcp`` or ``rep`` to any of the four drives
     - none extracted
   * - ``pump_alone``, worst static phase error over the five corners
     - 16.1 ps (ff_hot, vctrl 0.8 V), limit 20 ps

Static phase error on the extraction
------------------------------------

The pump bench of ``signoff/towlok.toml`` was run on the joined extraction and on the schematic
with ``signoff sim signoff/towlok.toml pump --corner tt,ss_cold --samples 0 -j 3`` (``--out
build/pump_ext``, then ``--schematic --out build/pump_sch``) on 2026-12-22 from 06:39. The
bench reports the magnitude of the static phase error.

.. list-table::
   :header-rows: 1

   * - Corner, netlist
     - vctrl 0.4 V (ps)
     - 0.6 V (ps)
     - 0.8 V (ps)
     - Charge slope at 0.6 V (uA)
   * - tt, extraction
     - 0.25
     - 1.45
     - 1.17
     - 325.5
   * - tt, schematic
     - 2.60
     - 0.75
     - 0.82
     - 335.7
   * - ss_cold, extraction
     - 9.25
     - 9.81
     - 7.56
     - 308.4
   * - ss_cold, schematic
     - 11.33
     - 11.98
     - 9.77
     - 316.9

The extraction moves the error by at most 2.4 ps. Its charge slope is 3 % lower at both corners,
while the DC up and down currents at tt, 0.6 V agree with the schematic's within 0.01 %, so the
loss is dynamic. With the wiring capacitance of the switch and mirror nodes (``upo``, ``upd``,
``upm``, ``dno``, ``dnd``, ``dnm`` and the replica's) left out of the extracted deck, the slope at
tt, 0.6 V is 336.0 uA again. Such decks are copies of a run's deck with some ``Cw`` lines removed,
run by hand with ngspice.

The ``pump_alone`` bench of ``signoff/cp.toml`` moves more at ff_hot. Its extraction figures come
from the sign-off run above, and its schematic figures from ``signoff sim signoff/cp.toml
pump_alone --corner ff_hot,ss_cold --schematic --samples 0 -j 3 --out build/pa_sch`` (06:48).

.. list-table::
   :header-rows: 1

   * - Corner, netlist
     - vctrl 0.4 V (ps)
     - 0.6 V (ps)
     - 0.8 V (ps)
   * - ff_hot, extraction
     - -6.9
     - -8.1
     - -16.1
   * - ff_hot, schematic
     - +1.6
     - 0.0
     - -7.2
   * - ss_cold, extraction
     - -13.0
     - -8.4
     - -5.5
   * - ss_cold, schematic
     - -12.6
     - -12.7
     - -11.1

The figures are signed. At ff_hot the extraction shifts the error by 8 to 9 ps. The cause is the
wiring on ``dno``, the node between ``MNSW`` and ``MNOUTC``. Its 45 fF, of which 21 fF face
``vcp`` along the 48 interleaved cascode columns, must be pulled down through the switch each time
it turns on, which delays the down current. With only the ``Cw`` lines of ``dno`` removed, ff_hot
at 0.6 V reads +1.2 ps. The down side is drawn as before, and the previous layout with its own
schematic (commit ``d3dbcab``, same commands) shifted by the same 8 to 9 ps at ff_hot: +6.3, +7.1
and -0.3 ps on the schematic against -2.8, -1.1 and -9.1 ps on the extraction.

The planted fault ``tests/faults/cp_cascode_width.patch`` draws ``MNOUTC`` with 1.5 um fingers,
and LVS must refuse it (``[[fault]]`` in ``signoff/cp.toml``). The faults check of the same run
passed. On a patched copy of the project, ``signoff run signoff/cp.toml --only lvs`` reported
``XMNOUTC`` with W = 72 um in the layout against 76.8 um in the schematic.
