Pump headroom
=============

The pump's output stacks are a mirror, a switch and a cascode on each side (``MPOUT``,
``MPSW``, ``MPOUTC`` up and ``MNOUT``, ``MNSW``, ``MNOUTC`` down), and the replica branch
copies them at half width (``MPREP``, ``MPREPS``, ``MPREPC`` and ``MNREP``, ``MNREPS``,
``MNREPC``). At vcp 0.8 V and a 1.14 V supply the up stack has 0.34 V for its three devices, and
at vcp 0.4 V the down stack has 0.4 V. The up cascodes take their gate ``pcasu`` from a branch
that carries Icp/24 of the same code (``MNCB``, ``MPCBS``, ``MPCBD``), so the gate falls as the
code raises the current, and the 16 um up switches drop 0.03 to 0.08 V at code 15.

The replica copies each stack's drain voltages, so the error amplifier sets the up current equal
to the down current whether or not a mirror is in saturation, as long as the amplifier keeps its
gain. That gain is judged by its own row (``amplifier_dc_gain``, at least 30 dB at codes 8 and
15), and the current match by ``pump_current_match``. This deck shows where each device sits.

Bench
-----

``benches/cp_headroom.sp`` holds vcp with a source and sets the pump with the bias cell's own
current. For each supply (the corner's own and 1.14 V), code (8 and 15) and vcp (0.4 and 0.8 V)
it finds the operating point twice, once with the up switch on and once with the down switch
on. For each device it prints the drain-source voltage less the saturation voltage that the kit's
PSP model reports (``vds`` less ``vdss``, PMOS signs folded). A mirror or cascode is judged only
while its own switch is on, and the replica devices at every point. The figures are:

========================  ==========================================================================
figure                    meaning
========================  ==========================================================================
``margin_DEVICE_mv``      smallest Vds - Vdsat of that device over the 8 points (mV), below 0 in triode
``code15_mismatch_pct``   largest up current short of the down current at code 15, in % of the down
``points``                points run, 8 in a whole run
========================  ==========================================================================

Each point's margins, vpg, rep and the two currents are also printed on ``point`` lines, so you
can see where a device leaves saturation. No row reads the deck, so the sign-off configurations
do not list it. To run it, add it as a deck bench (``name = "cp_headroom"``) to a copy of
``signoff/towlok.toml`` or ``crossings/crossings.toml`` and run ``signoff sim`` on that copy.

Results
-------

The table is from ``signoff sim`` runs of the deck on the schematic netlist (a configuration
that lists the deck as a bench, 2026-12-23 near 01:15), at the five corners and at the crossing
ss_bcs_hot (ss, bcs passives, 1.14 V, 125 C). Margins are in mV, and each is the smallest over
the points of that corner.

==========  =====  ======  =====  ======  =====  ======  =====  ======  ===============
corner      MPOUT  MPOUTC  MPREP  MPREPC  MNOUT  MNOUTC  MNREP  MNREPC  code 15 short %
==========  =====  ======  =====  ======  =====  ======  =====  ======  ===============
tt          -121   1       -122   -5      -63    65      -63    73      0.23
ss_hot      -135   -79     -136   -86     -118   13      -118   22      0.47
ff_cold     -97    35      -97    29      -50    107     -50    117     0.24
ss_cold     -125   57      -125   56      -29    82      -29    86      0.08
ff_hot      -116   -117    -117   -127    -150   42      -150   64      0.85
ss_bcs_hot  -153   -178    -153   -183    -168   -9      -168   -1      0.74
==========  =====  ======  =====  ======  =====  ======  =====  ======  ===============

The amplifier holds vpg between 0.45 and 0.73 V and rep within 2 to 23 mV of vcp at every point,
so the up current follows the replica at codes 8 and 15 (at most 0.85 % short). Both mirrors run
in triode, and at the hot corners so does the up cascode at code 15 and vcp 0.8 V. At ss_bcs_hot
and vcp 0.4 V the down cascode and its replica sit 9 and 1 mV inside triode, where the replica
copies them as it copies the mirrors. The up cascode's gate falls with the code so that the
mirror keeps enough drain voltage for the amplifier's gain, and the shortfall moves to the
cascode. With the branch's diode twice as wide (3.2 um, a gate about 60 mV higher) the up cascode
came within 21 to 86 mV of saturation at tt, ff_cold and ss_cold, but stayed 95 to 222 mV short
at the hot corners while the mirror lost another 70 to 85 mV, so the 1.6 um diode was kept (hand
run of this deck on a netlist copy of the pump with 1.6 um down cascode fingers, 2026-12-22 near
06:40).

Saturation floor of the up stack
--------------------------------

The kit's PSP model does not let the lv pmos saturation voltage fall below a floor, however wide
the device. With 430 uA (code 15) in one pmos of 0.26 um length, the model reports these
saturation voltages (hand operating points, 2026-12-21 near 18:15):

=========  ========  ========  ========  ========
corner     77 um     154 um    307 um    614 um
=========  ========  ========  ========  ========
ss, 125 C  0.255 V   0.210 V   0.182 V   0.163 V
tt, 125 C  0.255 V   0.211 V   0.183 V   0.165 V
ff, 125 C  0.254 V   0.211 V   0.184 V   0.167 V
tt, 27 C   0.217 V   0.176 V   0.149 V   0.132 V
ss, -40 C  0.187 V   0.148 V   0.123 V   0.107 V
=========  ========  ========  ========  ========

The floor that the model reaches in weak inversion is about 0.140 V at 125 C (failure note
"Switches above the cascodes: static error at the ends of the vcp range"). At vcp 0.8 V and a 1.14 V supply the up
stack has 0.34 V, so at 125 C the mirror and the cascode alone need at least 0.28 V before the
switch takes its drop, and about 0.33 V at a practical 600 um each. Both up devices can therefore
not be in saturation at the hot corners at code 15 with any stack of mirror, cascode and switch.
The stack is judged by its consequences instead: the code 15 current, the amplifier's phase
margin and the static phase error.

Other stacks tried
------------------

Three other arrangements were run with this deck on hand netlists or a working copy's schematic.
None was adopted, because each one's static phase error was worse than the committed pump's.

* Mirror and a steering pair whose gates sit on a rail while on (failure note "Current-steering
  output stacks"). Every device came within 74 mV of saturation and code 15 within 0.61 %, but
  ss_cold read -47 to -57 ps.
* Mirror and cascode, with the switches on the cascode drain and the dump node held at vcp by a
  buffer (failure note "Switches above the cascodes: static error at the ends of the vcp range").
  The up stack was 7 to 9 mV short at ss_hot and the up cascode 42 mV short at ff_hot, code 15
  came within 0.81 %, and ss_hot read -29.44 ps at vctrl 0.8 V.
* The committed stacks with the up cascode gates lowered by a second resistor ``RP2`` (36 um,
  fed by two more sink units so that the code bank's reference keeps its drain voltage). Code 15
  came within 2 % at the five corners, and the up mirror's worst margin rose to -29 to -172 mV.
  The pump bench read 7.22, 11.72 and 20.19 ps at ss_cold and 3.37, 7.93 and 17.67 ps at tt
  (vctrl 0.4, 0.6 and 0.8 V, schematic, against 12.82, 11.66, 9.87 and 1.03, 0.10, 1.32 ps
  without it), and the charge slope fell by 12 %. With the cascode gate lower the output
  cascode no longer cuts off at vcp 0.8 V, so its source runs down to vcp between pulses and
  returns more charge (failure note "Charge of the floating cascode sources").

The margins of the first two, in mV, with code 15's shortfall:

=========================  =====  ======  =====  ======  =====  ======  =====  ======  ===============
stack, corner              MPOUT  MPOUTC  MPREP  MPREPC  MNOUT  MNOUTC  MNREP  MNREPC  code 15 short %
=========================  =====  ======  =====  ======  =====  ======  =====  ======  ===============
steering pair, tt          9      20      8      2       32     38      33      48     0.27
steering pair, ss_hot      -9     -19     -12    -51     8      19      9       30     0.61
steering pair, ff_cold     21     45      20     32      55     34      56      48     0.17
steering pair, ss_cold     13     73      12     62      36     94      36      96     0.15
steering pair, ff_hot      -3     -42     -7     -74     26     -21     31      19     0.61
switches above, tt         15     31      15     27      38     69      38      74     0.10
switches above, ss_hot     -9     -7      -9      -14    26     12      26      20     0.12
switches above, ff_cold    23     64      23     61      39     112     40      118    0.16
switches above, ss_cold    0      95      0      95      65     80      65      82     0.09
switches above, ff_hot     15     -42     14     -52     -1     37      3       95     0.81
=========================  =====  ======  =====  ======  =====  ======  =====  ======  ===============

The bias tap's runs are hand runs of this deck and of the pump bench on the schematic netlist
with the kit's corner libraries, 2026-12-21 from 18:15.

Two more stacks met the current match, the amplifier's gain and margin and the static phase error
on the schematic, but with less margin than the committed one (failure notes "Pump without the up
output cascode" and "Wider pump switches for code 15"). The first drops the up cascodes and holds the up dump
node at vcp with a second amplifier, and the second keeps the fixed cascode gate with 32 um up
switches, 24 um down switches and a long NMOS input pair.
