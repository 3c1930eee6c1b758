vco: supply pushing at ss_hot
=============================

Symptom
-------
At ss_hot (band 10, vctrl 0.605 V) 10 MHz ripple on the shared rail moved the oscillator by
50.1 MHz/V, 44.8 MHz/V of it through its own supply. The budget for the oscillator is 20 MHz/V
at every corner. tt read 13.2 MHz/V and ff_cold 21.6 MHz/V.

Cause
-----
A copy of the cell with its supply split into three pins was stepped by 30 mV on one pin at a
time, with vvar held, to separate the paths. Each figure is the frequency change in MHz per
volt on that pin.

======== ==================== ====================== ====================
corner   tail bias (M4 to M6) n-well of M7, M8       bank drivers
======== ==================== ====================== ====================
ss_hot   +19.2                +18.5                  -1.7
tt       -6.5                 +20.7                  -3.8
ff_cold  -23.8                +24.9                  -3.8
======== ==================== ====================== ====================

The core PMOS sat in an n-well on vdd, so their drain junctions to the well acted as a varactor
driven by the rail. That path gives about +20 MHz/V at every corner.

The tail current rose by 0.44 to 0.51 mA/V with the supply. At ss_hot the tail node sits at
0.81 V, so M6 has 0.33 V across it with 0.61 V on its gate. It is still saturated but near the
knee, where its own output slope is about 31 %/V. The larger part comes from pbias, which
follows vdd by only 94 % because M2's current rises by 40 %/V with its drain voltage. The
frequency's response to the tail current changes sign across the corners (+38 MHz/mA at
ss_hot, -15 at tt, -50 at ff_cold). At ff_cold the well path happened to cancel the tail path,
and at ss_hot the two added up.

Attempts
--------
Each attempt was run with ``towlok.oscillator.ripple`` on a copy of the netlist at the three
corners (MHz/V, total).

===== ================================================== ======= ====== ========
no.   change                                             ss_hot  tt     ff_cold
===== ================================================== ======= ====== ========
1     n-well of M7, M8 on tail                           14.2    26.4   58.6
2     40 pF cmim from pbias to vdd, n-well on vdd        45.9    25.3   17.8
3     both                                               16.7    4.3    14.1
===== ================================================== ======= ====== ========

Attempt 1 removes the well path, but the response to the tail current grows more negative
(-39 MHz/mA at tt, -89 at ff_cold), so the tail and ib paths take over there. Attempt 2 holds
the tail gate to the rail at 10 MHz and filters the ripple of ib (the ib part at ff_cold falls
from 21.4 to 1.7 MHz/V), but leaves the well path. M1 and M2 at 2 um (16 um wide) were also
run and gave 40.8, 9.5 and 24.8 MHz/V, and 6.1, 31.8 and 59.2 MHz/V with the well on tail.
20 pF in place of 40 pF in attempt 3 gave 16.5, 5.3 and 17.9 MHz/V.

Fix
---
The schematic now carries attempt 3 with 20 pF (two cmim of 81 um a side) and a 60 fF estimate
for the n-well of M7 and M8 on the tail node. From the schematic, ``ripple`` reads:

======== ============ ========== =========== =========
corner   total MHz/V  vdd        vvar        ib
======== ============ ========== =========== =========
tt       5.7          4.1        4.6         1.1
ss_hot   14.0         10.5       3.8         2.0
ff_cold  17.5         13.7       5.2         5.5
======== ============ ========== =========== =========

40 pF gave 14.4, 4.5 and 13.8 MHz/V on the same schematic, with more margin at ff_cold, but it
doubles the time pbias takes to come down from vdd when en rises (see below), so 20 pF was kept.
It costs about 13000 um2 of cmim.

The oscillator bench still meets its rows on the new schematic:

======= ============== ================ ============= ========== ========= ===================
corner  band 0 low GHz band 15 high GHz overlap steps Kvco MHz/V cvctrl fF smallest swing V pp
======= ============== ================ ============= ========== ========= ===================
tt      3.603          4.370            1.27          -358       420       0.97
ss_hot  3.520          4.334            1.11          -375       403       0.74
ff_cold 3.677          4.375            1.27          -312       463       1.11
======= ============== ================ ============= ========== ========= ===================

The tail current is unchanged by the capacitor, and with the well on tail it reads 0.99 mA at
tt, 0.89 mA at ss_hot and 1.09 mA at ff_cold (split-supply decks, before the capacitor).

Caveats
-------
The 20 pF gives pbias a time constant near 40 ns (the capacitor over the gm of M4, a hand
estimate). ``ripple`` takes its sensitivities from 16 ns steps, so the ib step sees only the
start of the filtered response. For a single pole the response after 11 to 16 ns is close to
the magnitude at 10 MHz, but the phase is not, and the ib part is small (1.1 to 5.5 MHz/V), so
the error in the total is expected to be small. It was not checked with a transient ripple run.

When en rises, pbias now slews down from vdd at about 50 uA into 20 pF, about 0.25 us at
ss_hot, and then settles with the 40 ns time constant. That adds to the cold start (248 ns at
ss_hot before this change) and was not simulated.

``towlok.oscillator.vco_pn`` at tt (band 8, vctrl 0.6 V) prints -103.4 dBc/Hz at 1 MHz and
-132.5 dBc/Hz at 10 MHz, against -101.4 and -128.9 before. Its tail part divides the ib
sensitivity of the 16 ns step (-32 MHz/V) by the tail current per volt of ib at 1 kHz, so it
is too low now that pbias filters the step. A scratch run with 140 ns steps (settled
sensitivity -413 MHz/V) gives -99.6 dBc/Hz at 1 MHz (tail part -102.7, vvar -103.2) and
-131.2 dBc/Hz at 10 MHz. The oscillator is therefore 1.8 dB noisier at 1 MHz, inside the loop
bandwidth, and 2.3 dB quieter at 10 MHz. Both are estimates from the schematic.

Runs
----
``signoff sim`` of a scratch command bench calling ``towlok.oscillator.ripple`` at the lock
points (band 10 at 0.605 V for ss_hot, band 8 at 0.6 V for tt, band 7 at 0.6 V for ff_cold) on
the schematic and on netlist copies. The split-supply decks and DC runs of the mirror alone
were scratch decks at the same corners. The bench rows come from ``signoff sim`` of the vco
bench at each corner, and the phase noise from a scratch command bench calling ``vco_pn`` at
tt. All run folders are under ``build/pushing``.
