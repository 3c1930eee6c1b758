Model: tail noise read through the ib step
==========================================

Symptom
-------
The oscillator's phase-noise estimate took the tail current's frequency sensitivity from the
pushing run's 16 ns step of ib, divided by the tail current per volt of ib at 1 kHz. At tt that
put the tail's part at -125 dBc/Hz at 1 MHz, 21 dB under vvar's part.

Cause
-----
The ib step reaches the tail device through the tail gate's 20 pF, whose time constant is near
40 ns, and the frequency was still ramping at the end of the 16 ns dwell. The step therefore
read about a tenth of the sensitivity that the tail's own noise sees at its drain. A 330 ns run
at tt with the same 5 uA step into ib, the tail current read by the probed copy of the cell, gave
-46 MHz/mA once the tail current had settled (67 uA of change). The 16 ns step gave about
-4 MHz/mA.

Appending a tail injection after the ib step in the same run did not serve either: the tail
current was still creeping from the ib step, and the injection read -88 MHz/mA. Placing it
before the other steps moved the supply and ib figures that the ripple uses (vdd -2.9 to
-10.3 MHz/V at tt), because those small steps are sensitive to the oscillator's start-up drift.

Fix
---
``towlok.oscillator.tail_pushing`` is a separate 42 ns run. It injects about 24 uA at the tail
device's drain through an 80 kOhm rppd and takes vvar's creep out with vvar's sensitivity from
the pushing run, which is left as it was. At tt (schematic) it reads -33 MHz/mA, and the tail's
part of the estimate rises to about -108 dBc/Hz at 1 MHz. The pushing run's ib step still serves
the 10 MHz ripple.
