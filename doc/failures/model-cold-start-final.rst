Model: cold start judged against an unsettled amplitude
=======================================================

Symptom
-------
At ss_hot the cold start's tank amplitude was still rising when its run ended at 650 ns: 431.8 mV
at 600 ns and 449.5 mV at 640 ns. The final amplitude, the mean over the last 50 ns, read 443 mV,
and the start-up time followed wherever the run ended. Cut at 600, 625 and 650 ns, the same run
read 484.5, 497.0 and 508.5 ns (``signoff sim signoff/towlok.toml model --corner ss_hot`` on the
committed bench, 2026-12-21, schematics with the extracted pump). At tt the amplitude still crept
by 0.5 mV in the last 20 ns, and the same cuts read 384.0 and 386.0 ns at 600 and 650 ns.

Cause
-----
Once the tank swings, its amplitude follows the tail current, and the tail gate settles slowly on
its 20 pF. At ss_hot the amplitude reaches 90 % of its settled value only near 600 ns, so a final
taken at 600 to 650 ns is not a settled value. The oscillator run started from the operating
point with everything on settles within 10 ns of a 1 mA kick, at 476 mV at ss_hot and 562 mV at
tt, and holds that within 0.3 % over the next 30 ns.

Fix
---
The finals come from that settled run (20 to 40 ns after the kick), and the cold start's own run
ends once the tank reaches 95 % of the settled amplitude. Against the settled finals, the old
runs' waveforms read 390.0, 542.5 and 279.0 ns at tt, ss_hot and ff_cold, and the new runs read
390.5, 544.5 and 281.0 ns. At ff_cold the old run had settled (603 mV against 603.4 mV). The
slowest corner stays well inside the logic's wait of 1024 ns.
