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
calls (segments) that share diffusion inside a segment. A substrate or well tie is placed before
any segment that would end more than 30 um past the last tie, so ties stand at most 30.2 um apart
wherever the segments are shorter than that. Each half of the down mirror is one segment of
37.2 um, and its ties stand 38.9 um apart. The rows that carry the output path are centred on one
vertical axis, 65 um from the cell's left edge, so that the down and up sides, their switches and
the output lie above each other.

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
halves of its dump cascode, on both sides, and each pair of halves is symmetric about its output
device.
On the up side every switch finger shares its drain column with its neighbour. ``MPSW`` (four 4 um
fingers) has two ``upo`` columns between three ``upm`` columns, each half of ``MPDUMP`` has one
``upd`` column between two ``upm`` columns, and ``MPREPS`` has one ``uprc`` column. The down switch
``MNSW`` keeps its two 2 um fingers around a shared ``dnm`` column, with one 2.7 um ``MNDUMP``
finger on each side.

The cascodes are drawn in the fingers below, one segment per device or half.

.. list-table::
   :header-rows: 1

   * - Devices
     - Finger (um)
     - Segments
     - Outer columns
   * - ``MNOUTC``
     - 3.2/0.26
     - one of 36 fingers, on the axis
     - ``dno``
   * - ``MNDUMPC``
     - 3.2/0.26
     - two halves of 18
     - ``dnd``
   * - ``MNREPC``
     - 3.2/0.26
     - one of 18
     - ``dnrc``
   * - ``MNDNC``
     - 3.2/0.26
     - one of 3, with no dummies
     - ``xndc`` at the left, ``nd`` at the right
   * - ``MPOUTC``
     - 6.4/0.13
     - one of 24, on the axis
     - ``vcp``
   * - ``MPDUMPC``
     - 6.4/0.13
     - two halves of 12
     - ``upd``
   * - ``MPREPC``
     - 6.4/0.13
     - one of 12
     - ``uprc``

In every cascode segment the drain columns (``vcp``, ``vdd``, ``vss``, ``rep`` or ``nd``) alternate
with the source columns. The 3.2 um down fingers need half the ``dno`` columns and stubs that
1.6 um fingers of the same total width would, and ``MPOUTC`` starts and ends on ``vcp``, so that
its end dummies do not stand on ``upo`` (see End dummies in the extraction). Substrate ties stand
on both sides of ``MNOUTC``, so the down cascode row keeps its ties within 30.2 um.

Every matched segment ends in one dummy finger at each side. Its gate is tied to the column it
shares, and its outer column is on the same net, so it is off, and LVS drops it as a shorted
device. Note that a dummy whose gate sits on the mirror gate is a live device to LVS (failure note
"Pump dummies kept as devices by LVS").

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
``vcp`` on a gate track between two grounded tracks, below row 5 and above row 6. One Metal3
trunk, 67.0 um from the cell's left edge and 32.4 um long over the output cascodes, joins the four
tracks, with a grounded Metal3 trunk 0.6 um on each side over its whole length. From the bottom
up, the four ``vcp`` tracks are 38.2, 38.7, 24.5 and 28.6 um long. The switch drives (``dn``,
``dnb``, ``up``, ``upb``) stay in the channels on the far sides of the switch rows, 15.6 um or
more from any ``vcp`` wire, and their trunks do not reach the cascode rows.

Magic writes no EXTBlock (111/0) over ``rppd``, so ``layout/extblock.py`` adds it over each
resistor's p+ implant after Magic has written the GDS, as the kit's own cell draws it. Resistors
are drawn with ``bar 0`` and no guard ring of their own.

Results
-------

The figures below come from ``make layout`` and ``make extract`` and from
``signoff run signoff/cp.toml -j 3`` on 2026-12-23 from 01:10 (SIGNOFF PASS, 3.1 minutes).
Capacitances are extracted wiring capacitance (``Cw`` in ``build/extracted/cp.spice``), without
the junctions, which the device lines carry.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - DRC, KLayout deck of the kit
     - 0 errors
   * - LVS against ``build/netlist/cp.spice``
     - match, 78 devices and 14 ports
   * - Cell size
     - 178.0 x 225.05 um (``cp.area_um2`` = 40083, from the GDS bounding box of 178.06 x 225.11 um)
   * - Joined extraction (``build/layout/cp_joined.spice``)
     - 480 fingers, 40 of them end dummies, in 118 devices
   * - Wiring capacitance (``cp.wiring_fF``)
     - 1561 fF
   * - ``vcp``
     - 118 fF (57 to vss, 27 to ``upo``, 16 to ``dno``)
   * - ``dno``, ``upo``
     - 36 fF (16 to ``vcp``), 37 fF (27 to ``vcp``)
   * - ``dnd``, ``upd``
     - 67 fF, 62 fF
   * - ``nd``
     - 104 fF
   * - ``vpg``
     - 127 fF (54 to vdd, 47 to vss)
   * - ``rep``
     - 68 fF (12 to ``dnrc``, 16 to ``uprc``)
   * - ``ccz`` (between ``XCC`` and ``XRZ``)
     - 35 fF
   * - ``pcas``, ``pcasu``
     - 30 fF, 37 fF
   * - ``ib``
     - 39 fF
   * - ``dn``, ``dnb``, ``up``, ``upb``
     - 1.3, 2.4, 3.0, 2.5 fF
   * - ``vcp`` or ``rep`` to any of the four drives
     - none extracted
   * - ``pump_alone``, worst static phase error over the five corners
     - 12.7 ps (ff_cold, vctrl 0.4 V), limit 20 ps

Leaving the dummies aside, the extraction gives ``upo`` and ``upd`` the same junctions, 3.04 um2
with 17.5 um of perimeter on the switch fingers and 29.2 um2 with 162.7 um on the cascode
fingers. ``dno`` and ``dnd`` carry 21.9 um2 with 128.9 um each on the cascode fingers, and 1.36
against 1.84 um2 on the switch fingers.

End dummies in the extraction
-----------------------------

An end dummy has its gate and both columns on one net. Magic's extraction with the kit's technology
file writes each of the 40 dummies with one terminal that takes both channel edges but the area of
only one of its columns, and with a second, empty terminal (no length, no area). ext2spice fills
that empty terminal, as ``as`` and ``ps``, with the Metal1 area and perimeter of the whole net for
the first dummy on each net in the netlist, and with zero for every further one. The Metal1 figures
are the third resistance class of the net's node in Magic's ``.ext`` file. The extract section of
the kit's technology file lists that class as metal1, and its ndiff and pdiff classes are commented
out. The netlist that the sign-off simulates (``build/extracted/cp.spice``, and the joined deck
made from it) therefore carries on each such net one junction that no drawn diffusion accounts for.

In this drawing 15 nets carry such a junction: ``vss`` and ``vdd``, where it lies across zero
volts, ``an1``, ``an2``, ``an3``, ``ap1``, ``bd``, ``d0`` and ``pcasu``, and the nets in the table
below. On each net of the table it is larger than the junctions of all the net's other fingers
together. ``upo`` carries none, because ``MPOUTC`` ends on ``vcp``. The capacitance column is the
difference between the dummy with and without its ``as`` and ``ps`` in a hand deck at tt, 27 C and
0.3 V of reverse bias (2026-12-23 from 01:28).

.. list-table::
   :header-rows: 1

   * - Net
     - ``as`` (um2)
     - ``ps`` (um)
     - Junction capacitance added (fF)
     - Wiring capacitance (fF)
   * - ``dno``
     - 31.86
     - 258.1
     - 33
     - 36
   * - ``dnd``
     - 55.14
     - 439.8
     - 58
     - 67
   * - ``dnrc``
     - 23.36
     - 187.5
     - 24
     - 30
   * - ``upd``
     - 52.45
     - 415.9
     - 51
     - 62
   * - ``uprc``
     - 22.48
     - 179.2
     - 21
     - 28
   * - ``vcp``
     - 128.15
     - 1009.2
     - 129
     - 118

Both pump benches hold ``vcp`` with a source, so its junction acts only in the benches that
close the loop. On the
floating nodes it adds about as much capacitance as the wiring does, and it makes the dump side
heavier than the output side in the simulated netlist (``dnd`` against ``dno``, ``upd`` against
``upo``). The ``pump_alone`` figures below are given with and without it.

Static phase error on the extraction
------------------------------------

The ``pump_alone`` bench of ``signoff/cp.toml`` runs the pump at code 8. Its extraction figures
come from the sign-off run above, and its schematic figures from ``signoff sim signoff/cp.toml
pump_alone --schematic --samples 0 -j 3`` (2026-12-23 from 01:21). The figures without the dummy
junctions are hand runs (2026-12-23 from 01:33) of the sign-off run's decks, with the ``as`` and
``ps`` of the 15 dummies above set to zero and the kit's ``.spiceinit`` beside each deck. The same
hand run of one unchanged deck gave the sign-off run's figure. The figures are signed
(``static_phase_error_signed_ps``).

.. list-table::
   :header-rows: 1

   * - Corner, netlist
     - vctrl 0.4 V (ps)
     - 0.6 V (ps)
     - 0.8 V (ps)
   * - tt, extraction
     - +11.9
     - +8.5
     - +8.6
   * - tt, extraction without dummy junctions
     - +15.5
     - +12.0
     - +11.7
   * - tt, schematic
     - +17.0
     - +14.2
     - +14.4
   * - ss_hot, extraction
     - +6.2
     - +0.6
     - -2.8
   * - ss_hot, extraction without dummy junctions
     - +10.6
     - +5.1
     - -0.3
   * - ss_hot, schematic
     - +4.5
     - -0.2
     - -4.8
   * - ff_cold, extraction
     - +12.7
     - +8.9
     - +7.7
   * - ff_cold, extraction without dummy junctions
     - +15.1
     - +11.3
     - +10.0
   * - ff_cold, schematic
     - +17.5
     - +14.0
     - +13.3
   * - ss_cold, extraction
     - -2.0
     - -3.2
     - +0.4
   * - ss_cold, extraction without dummy junctions
     - +0.5
     - -0.8
     - +0.5
   * - ss_cold, schematic
     - -6.0
     - -5.9
     - -4.1
   * - ff_hot, extraction
     - +8.1
     - +4.5
     - -2.5
   * - ff_hot, extraction without dummy junctions
     - +12.9
     - +9.2
     - +2.0
   * - ff_hot, schematic
     - +15.0
     - +11.8
     - +4.9

The dummy junctions lower every figure, by 0.1 to 4.8 ps. Without them the worst figure is
+15.5 ps at tt and vctrl 0.4 V instead of +12.7 ps at ff_cold, against +17.5 ps on the schematic.

The pump bench of ``signoff/towlok.toml`` was run on the joined extraction with ``signoff sim
signoff/towlok.toml pump --samples 0 -j 3`` (2026-12-23 from 01:16) and on the schematic with
``--schematic`` added (01:22). Its figures are signed here, the offset at zero net charge taken
from the two runs that each ``run.log`` reports (``fb minus reference (s)`` and ``net charge
(C)``). Its extraction runs carry the dummy junctions.

.. list-table::
   :header-rows: 1

   * - Corner, netlist
     - vctrl 0.4 V (ps)
     - 0.6 V (ps)
     - 0.8 V (ps)
     - Charge slope at 0.6 V (uA)
   * - tt, extraction
     - +5.8
     - +2.9
     - +2.6
     - 319.0
   * - tt, schematic
     - +9.4
     - +7.0
     - +7.0
     - 324.7
   * - ss_hot, extraction
     - +8.2
     - +3.6
     - -0.7
     - 305.3
   * - ss_hot, schematic
     - +10.8
     - +6.9
     - +3.3
     - 311.7
   * - ff_cold, extraction
     - +6.3
     - +3.8
     - +2.9
     - 349.8
   * - ff_cold, schematic
     - +10.6
     - +8.3
     - +7.7
     - 351.7
   * - ss_cold, extraction
     - -2.7
     - -4.1
     - -2.8
     - 303.5
   * - ss_cold, schematic
     - -3.3
     - -4.1
     - -1.7
     - 309.9
   * - ff_hot, extraction
     - +5.6
     - +2.5
     - -3.9
     - 350.0
   * - ff_hot, schematic
     - +11.1
     - +8.3
     - +2.0
     - 355.3

On this bench the extraction moves the error by at most 5.9 ps (ff_hot, vctrl 0.8 V), and its
charge slope at 0.6 V is 0.5 to 2.1 % lower than the schematic's.

The planted fault ``tests/faults/cp_cascode_width.patch`` draws ``MNOUTC`` with 3.0 um fingers,
and LVS must refuse it (``[[fault]]`` in ``signoff/cp.toml``). The faults check of the sign-off
run above caught it, reporting ``XMNOUTC`` with W = 108 um in the layout against 115.2 um in the
schematic.
