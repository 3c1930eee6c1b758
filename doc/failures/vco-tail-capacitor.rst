vco: no capacitor at the tail source's gate
============================================

Symptom
-------
The tail current carries the noise of the bias cell's ib output, of the mirror M1, M2 and M4
and of the tail device M6 itself. At tt the tail current noise is 191 pA/rtHz at 1 MHz,
108 pA/rtHz at 10 MHz and 49 pA/rtHz at 100 MHz. Through the oscillator's sensitivity to its
tail current (-35.8 MHz/mA) this gives -106.3 dBc/Hz at 1 MHz and -131.3 dBc/Hz at 10 MHz,
against -113.7 and -133.7 dBc/Hz from the tank's own white noise (band 8, vctrl 0.6 V).

Cause
-----
The gate line ``pbias`` is driven by the diode M4 alone, so nothing filters the mirror's noise
before M6 multiplies it by 20.

Decision
--------
No capacitor was added. A capacitor from ``pbias`` to vdd (cap_cmim, 81 um square, about 10 pF)
lowers the tail's part to -137.1 dBc/Hz at 10 MHz, and four of them (about 40 pF) to
-145.3 dBc/Hz. Integrated from 8 MHz (the loop bandwidth, above which the oscillator's own noise
reaches the output) to 100 MHz, the tail's part falls from 47 fs to 20 fs and 9 fs rms, and the
oscillator's total from 61 fs to 40 fs rms with 40 pF. That is well inside the 0.3 ps share that
the jitter budget gives the oscillator, and it would cost about 26000 um2 of cmim and a slower
``pbias`` when ``en`` rises. The capacitor would also filter the tail's share of the 10 MHz
rail ripple, whose phase partly cancels the pushing through the oscillator's own supply, so it
could raise the supply pushing. That last effect was not simulated.

The tail matters more at ff_cold, where the oscillator moves by 729 MHz per volt of its ib node
(259 at tt). There the tail's part is -124.3 dBc/Hz at 10 MHz against -134.6 dBc/Hz from the
tank (band 7, vctrl 0.6 V, ``towlok.oscillator.vco_pn``), and the ib path carries 21.4 of the
21.6 MHz/V of 10 MHz rail pushing. The specification sets random jitter at tt only, so ff_cold
does not change the decision, but the capacitor is the first remedy if the model's supply
jitter row fails at ff_cold.

Run
---
``.noise`` of the tail current at the oscillator's mean bias point (tank held at its mean
voltage, default sparse solver), with a probe copy of the cell whose M6 drain current is read by
a 0 V source, at tt with no capacitor, 10 pF and 40 pF from ``pbias`` to vdd. The sensitivity to
the tail current is the measured sensitivity to the ib node (``towlok.oscillator.static_pushing``,
-259 MHz/V) over the tail current per volt of ib (7.22 mA/V, AC at 1 kHz). Scratch decks in the
cell's run folder; the figures are estimates from the schematic.
