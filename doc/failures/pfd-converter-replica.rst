pfd: the reference path did not follow div2's converter on the rail
===================================================================

The fb path runs from the tank through div2's CML latch, its CML-to-CMOS converter (an
ac-coupled self-biased inverter and two inverters), div8's output flop and fb buffer to the
detector's input inverter. The reference path copied only div8's part. With the rail stepped
50 mV either side of the corner's value and the reference source held at its own level,
``towlok.paths`` read the fb path's delay moving by -57.5 ps per 100 mV at tt, -73.7 at ss_hot and
-37.1 at ff_cold, and the reference path's by -10.3, -16.5 and -6.3. The difference, about
-47 ps per 100 mV at tt, puts 9 ps pp at the detector for 20 mV pp of ripple.

A probe of the converter alone (div2 with a 4 GHz source and div8 as its load) put -35.6 ps per
100 mV at tt into the three inverters, -44.9 at ss_hot and -22.2 at ff_cold. Its gain stage moves
less at ss_hot than at tt, because its input is the first stage's slow, partial swing.

The reference path now passes through a replica of the converter ahead of div8's flop copy: an
inverter that turns the reference edge to the converter's polarity, copies of the three
inverters, and a copy of div8's clock load. Four versions were tried, with the figures from
``towlok.paths`` on the schematic (reference path, then fb minus reference, in ps per 100 mV at tt,
ss_hot and ff_cold):

=============================================================== ======================= =====================
version                                                         reference path          fb minus reference
=============================================================== ======================= =====================
copies of the inverters, rail to rail                           -35.0 (tt)              -22.5 (tt)
small swing from a resistive divider on a trip-point generator  -67.9, -102.5, -41.3    +10.4, +28.8, +4.2
5.5 um cmim on the first copy's output                          -49.6, -78.3, -30.5     -7.9, +4.6, -6.6
16 um rppd and 4 um cmim on the first copy's input              -53.2, -77.2, -33.9     -4.4, +3.6, -3.1
=============================================================== ======================= =====================

The last version is kept (fb path -57.5, -73.7 and -37.0 ps per 100 mV in the same runs). It is
about 10 times closer than before but still misses the 3 ps per 100 mV that the ripple budget
leaves. Every version moves more at ss_hot, relative to tt, than the real converter does, because no copy driven from a rail-to-rail reference reproduces the
converter's small-swing first stage. The replica's rppd and cmim edge also adds jitter: of
the reference path's 0.40 ps rms per edge at tt (estimate from ``.noise``), the three stages of
the old replica account for 0.11 ps. The
replica draws about 40 uA more from the rail at tt.

The residual also depends on the reference's driver. These figures hold it at the corner's rail,
so that only the IP's own rail carries the ripple. If the driver shared that rail, the reference
path would move by about 70 ps per 100 mV at tt (``pfd_supply``, which moves every source with
the rail), and the difference would be about +12 ps per 100 mV.

``pfd_tran`` now finds the reference time that puts the replica's edge on fb's before it steps
the offset, because the deck clocks div8 without the converter in front of it.
