Pump headroom
=============

The pump's output stacks are a mirror, a switch and a cascode on each side (``MPOUT``,
``MPSW``, ``MPOUTC`` up and ``MNOUT``, ``MNSW``, ``MNOUTC`` down), and the replica branch
copies them at half width (``MPREP``, ``MPREPS``, ``MPREPC`` and ``MNREP``, ``MNREPS``,
``MNREPC``). At vcp 0.8 V and a 1.14 V supply the up stack has 0.34 V for its three devices, and
at vcp 0.4 V the down stack has 0.4 V. The mirrors and cascodes must stay in saturation there
up to code 15, so that the up current follows the replica and the amplifier sees a mirror with
gain. The switches run in triode by design and are not judged.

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
can see where a device leaves saturation. The deck is not yet listed in the sign-off
configurations. To run it by hand, include the kit's corner libraries and the bias and pump
netlists as the run deck of a ``signoff sim`` run does.

Results
-------

The table is from hand runs of the deck on the schematic netlist (``build/netlist/cp.spice``),
2026-12-21 from 15:05, at five corners: tt, ss_hot (ss, 1.14 V, 125 C, wcs), ff_cold (ff,
1.26 V, -40 C, bcs), ss_cold (ss, 1.14 V, -40 C, wcs) and ff_hot (ff, 1.14 V, 125 C, bcs).
Margins are in mV, and each is the smallest over the points of that corner.

=========  =====  ======  =====  ======  =====  ======  =====  ======  ===============
corner     MPOUT  MPOUTC  MPREP  MPREPC  MNOUT  MNOUTC  MNREP  MNREPC  code 15 short %
=========  =====  ======  =====  ======  =====  ======  =====  ======  ===============
tt         -507   34      -505   29      -95    85      -96    80      12.4
ss_hot     -578   7       -576   15      -162   38      -167   -95     23.8
ff_cold    -374   60      -373   55      -80    124     -80    129     5.5
ss_cold    -502   94      -500   97      -56    101     -65    -78     23.5
ff_hot     -391   -24     -389   -39     -209   65      -209   76      5.2
=========  =====  ======  =====  ======  =====  ======  =====  ======  ===============

Both mirrors run in triode at every corner, and the up mirror deeply so at code 15. At vcp
0.8 V and 1.14 V the amplifier pulls vpg to 0.08 V at tt and to its rail at ss_hot and ss_cold,
so rep is no longer held at vcp. The up current at code 15 then falls short by up to 23.8 %
(ss_hot, vcp 0.8 V, 1.14 V). The cascodes keep a small margin, except the up cascode at ff_hot
(vcp 0.8 V, code 8) and the down replica cascode at the slow corners (code 15). The
stacks are therefore not yet in saturation. The attempts to widen them are in the failure note
"Pump stacks out of saturation".
