model: supply jitter above 4 ps pp
=================================

Symptom
-------
The first model bench runs with every block measured (schematic) missed the supply jitter row
at tt and at ss_hot. The other model rows were met. The ff_cold run and a second ss_hot run came
after the oscillator's pushing fix and met the row.

======== ========= ============ ======= ======= ======= ===================
corner   total     oscillator   pump    paths   driver  oscillator netlist
======== ========= ============ ======= ======= ======= ===================
tt       24.4      1.53         22.3    0.46    0.09    before its fix
ss_hot   6.48      5.33         0.71    0.29    0.16    before its fix
ss_hot   2.49      1.12         0.86    0.35    0.16    after its fix
ff_cold  2.70      2.21         0.17    0.25    0.07    after its fix
======== ========= ============ ======= ======= ======= ===================

All parts are in ps pp for 20 mV pp of 10 MHz ripple. Each row comes from one
``signoff sim signoff/towlok.toml model --corner CORNER -j 1`` run of the schematics.

Cause
-----
At ss_hot the oscillator was pushed by 50.5 MHz/V (45.1 MHz/V through its own supply), and the
error transfer is 1.33 at 10 MHz. The oscillator's own note, "vco: supply pushing at ss_hot",
gives the cause and its fix, which landed after this run.

At tt the pump's offset per volt of rail read -2.13 ns/V from ``towlok.pump.offset_per_volt``,
against -0.087 ns/V at ss_hot and -0.021 ns/V at ff_cold. Through the closed-loop transfer of
0.52 at 10 MHz it gives 22.3 ps pp. The pump's on-time from ``towlok.pump.on_time`` read
1.84 ns at tt, against 0.24 ns and 0.13 ns at the other corners, and it sets the pump's share of
the tt random jitter (1.14 of 1.18 ps rms). Figures that far from the other corners point to the
tt measurement rather than the pump, and they are being checked with the pump's bench.

Fix
---
The oscillator's fix closed ss_hot (50.5 to 10.1 MHz/V). tt has not been run again on the mended
oscillator, and its pump figures are still being checked, so the row stands in the project's
pending list until the model bench meets it at tt.
