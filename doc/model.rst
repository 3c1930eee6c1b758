Phase-domain model
==================

The model (``towlok/model.py``) describes the loop in phase, with NumPy and SciPy. It takes
every parameter from block simulations at the corner that sign-off passes in, so its figures
follow the schematics. The model bench (``benches/model.py``, bench ``model``) runs those block
simulations, builds the parameters and prints the model's rows: random jitter, supply jitter,
bandwidth, peaking and cold-start lock time.

You run it at one corner with::

    signoff sim signoff/towlok.toml model --corner tt -j 1 --out build/<folder>

The run folder then holds ``params.json`` (every parameter, SI units), ``model_summary.json``
(every figure, the search trials and the lock counts) and ``phase_noise.png`` (output phase
noise by source, an estimate).

Loop gain
---------

The open-loop gain at the detector is that of ``towlok.loop``:

.. math::

   G(s) = \frac{I_{cp}\,|K_{vco}|}{N\,s}\,Z(s)\,\frac{1}{1 + s R_3 C_3}\,e^{-sT/2}

where :math:`Z(s)` is the impedance at vcp of C2 in parallel with R1-C1 and R3-C3, :math:`C_3`
includes the varactor's load ``c_vctrl``, :math:`N = 16`, :math:`T = 4` ns and
:math:`K_{vco}` is in Hz/V. The jitter transfer is :math:`H = G/(1+G)` and the error transfer
is :math:`E = 1/(1+G)`. Bandwidth is the -3 dB frequency of :math:`H` and peaking its largest
gain above 0 dB.

The half-period delay is an approximation of the detector's sampling. The exact sampled loop,
the one that ``PhaseLoop`` steps, has the same gain without the delay, and its step response is
the continuous one taken half a cycle later. The bench prints the sampled loop's figures as
``bw_sampled_mhz`` and ``peaking_sampled_db`` beside the rows. In the model bench of the CI run
of 2026-12-20 at tt (schematics) the delay adds about 6 % of bandwidth (8.01 against 7.55 MHz)
and 0.07 dB of peaking, so the rows err towards more peaking.

Time-domain loop
----------------

``PhaseLoop(params, band, code, vctrl, phase_s)`` advances one reference cycle per call of
``cycle()``:

1. The detector samples the phase offset :math:`e` (fb edge minus reference edge).
2. The pump removes :math:`I_{cp}\,e` from vcp, because the detector's up drives the pump's
   down. The charge saturates at a whole cycle, and vcp is held inside the rails.
3. The three-capacitor filter (C1 through R1, C2, C3 through R3) relaxes exactly over the
   cycle, from the matrix exponential of its state equations.
4. The oscillator runs at :math:`f(\text{band}, v_{ctrl})` averaged over the cycle,
   interpolated in the band's measured curve. The fb period is the time to 16 oscillator
   cycles, and the offset grows by that period minus :math:`T`.

With :math:`K_{vco} < 0` this loop is stable, and with a rising curve it runs away, as the
hardware would. ``step_response`` returns the offsets at each reference edge after a phase
step. The loop bench compares it with the transistor loop.

Band search, trim and lock
--------------------------

The model replays the logic's own sequence at clk_logic resolution, with the constants that
``towlok/logic_params.py`` reads from ``rtl/towlok_pkg.sv``:

1. Two edges of reset release and the start-up wait (``STARTUP_CYCLES``). When the measured
   start-up time ``startup_s`` exceeds that wait, the model raises and the bench leaves
   ``lock_time_us`` unprinted, so that row fails while the others are still judged. A loop that
   does not lock, or loses lock, is treated the same way. A failed band search stops the bench,
   because no row can be computed without a band.
2. The binary band search with its settle and count windows, on the band table at the preset
   vctrl of 0.6 V. The counts come from the fb edges of each window, sampled two clk_logic
   cycles late as in the RTL, and the band with the count nearest 256 is kept.
3. The trim code from the logic's table (``rtl/trim_table.svh``) at that band and residual.
4. The close (``DIVIDER_HOLD_CYCLES``), then ``PhaseLoop`` from the preset with the trimmed
   pump current. Lock is asserted under the logic's rule on the summed counts.

The close starts from an unknown phase, so the settle is run from eight starting offsets
between -3.5 and +3.5 ns, and the latest lock is the figure. The lock must then hold for two
more windows. The bandwidth and peaking rows use the band, code and pump current of this
sequence, and :math:`K_{vco}` is the slope of the band's curve where it crosses 4.000 GHz.

Random jitter
-------------

Random jitter is an estimate, because ngspice has no periodic noise analysis and its devices
are silent in transient. The oscillator's phase noise comes from its impulse sensitivity and
``.noise``, and the pump's and the paths' noise from ``.noise`` at their bias points. The model
integrates it from 10 kHz to 100 MHz at the output, each source through its own transfer:

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Source
     - Transfer to the output
     - Parameter
   * - oscillator phase noise
     - :math:`|E|^2`
     - ``vco_pn``
   * - pump current noise, scaled by the on-time over the cycle
     - filter to vctrl, :math:`2\pi |K_{vco}|/s`, then :math:`|E|^2`
     - ``pump_noise_a2_hz``, ``pump_on_s``
   * - R1 and R3 thermal noise
     - as the pump, from each resistor's own place in the filter
     - ``r1``, ``r3``, ``temperature_c``
   * - reference and fb path edges
     - :math:`N^2 |H|^2` in phase (:math:`|H|^2` in time)
     - ``ref_path_jitter_s``, ``fb_path_jitter_s``
   * - driver edges
     - 1
     - ``drv_jitter_s``

Edge jitter of :math:`\sigma` rms at rate :math:`f` is white with a one-sided density of
:math:`2\sigma^2/f`, and a level of :math:`L(f)` dBc/Hz is a phase density of
:math:`2 \cdot 10^{L/10}`. Noise tables must span 10 kHz to 100 MHz, because the model never
extrapolates them. The reference itself is taken noise-free.

Supply jitter
-------------

Supply jitter is the output's peak-to-peak time error for 20 mV pp of 10 MHz ripple on the
shared rail. It is a model figure built from sensitivities that the block benches simulate, not
an estimate of noise. The parts are added linearly, which is the worst phase alignment:

- oscillator pushing :math:`K_p`, integrated to phase: :math:`V_{pp} K_p |E| / (2\pi f_m f_0)`
- fb path against the reference path: :math:`V_{pp} |S_{fb} - S_{ref}|\,|H|`, because both
  ride the same rail and the detector sees their difference
- pump offset: :math:`V_{pp} |S_{cp}|\,|H|`
- driver delay: :math:`V_{pp} |S_{drv}|`

Parameters
----------

Every key is required. A missing key raises ``KeyError``, and a malformed one raises
``ValueError``.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Key
     - Meaning
     - Measured by
   * - ``oscillator``
     - f(band, vctrl): every band at 0.6 V, and the searched band from 0.3 to 0.9 V
     - ``towlok.oscillator.band_table``
   * - ``c_vctrl``
     - varactor load on vctrl, part of C3
     - ``towlok.oscillator.c_vctrl``
   * - ``vco_pn``
     - free-running phase noise at 4 GHz (estimate)
     - ``towlok.oscillator.phase_noise``
   * - ``ripple.vco_hz_per_v``, ``vco_parts``
     - pushing through vdd, vvar and ib
     - ``towlok.oscillator.pushing``
   * - ``icp_a``
     - pump current per code at vcp 0.6 V
     - ``towlok.pump.icp_per_code``
   * - ``pump_noise_a2_hz``
     - pump output current noise with both sources on
     - ``towlok.pump.noise``
   * - ``pump_on_s``
     - time both sources conduct each cycle in lock
     - ``towlok.pump.on_time``
   * - ``ripple.pump_offset_s_per_v``
     - pump offset per volt of rail
     - ``towlok.pump.offset_per_volt``
   * - ``startup_s``
     - bias, oscillator and preset filter from en low to settled
     - ``towlok.pump.startup``
   * - ``r1``, ``c1``, ``c2``, ``r3``, ``c3``
     - lf cell at the corner (C3 without the varactor)
     - ``towlok.trim.filter_values``
   * - ``ref_path_jitter_s``, ``fb_path_jitter_s``, ``drv_jitter_s``
     - rms edge jitter, white (estimate)
     - ``towlok.paths.jitter``
   * - ``ripple.fb_delay_s_per_v``, ``ref_delay_s_per_v``, ``drv_delay_s_per_v``
     - path delay per volt of rail
     - ``towlok.paths.delay_per_volt``
   * - ``corner``, ``temperature_c``, ``vdd``
     - the corner that sign-off passes in
     - ``towlok.spice``

Run time
--------

A corner takes about 17 to 18 minutes of CPU on a loaded machine. The cold start of
``towlok.pump.startup`` takes about 10 of them, the band table at the preset about 2, and the
model itself a few seconds. The bench's ``minutes`` is 30.

Tests
-----

``tests/test_model.py`` holds the model to known answers: the second-order loop's bandwidth,
peaking and step response, a proportional loop's exact decay, the continuous loop for a small
step, the sign of the oscillator curve, the jitter of a flat spectrum, the density of sampled
edge jitter, the noise limits in and out of band, the supply jitter of a known pushing, the
logic's timing for a known band table, and failure on every missing or malformed input.
