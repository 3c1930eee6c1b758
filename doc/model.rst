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
   does not lock, or loses lock, is treated the same way. A failed band search leaves every row
   unprinted, because no row can be computed without a band (see When a part fails).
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
shared rail. It is a model figure built from sensitivities that the block benches simulate, and a
deterministic one: it is no estimate of noise. The loop is linear at 20 mV, so a single tone moves
the output's edges by a 10 MHz sine, and the figure is twice that sine's amplitude. Each block's
part is a complex edge shift per volt of ripple against the ripple itself: the rail is
:math:`v \sin(\omega t)`, and a part :math:`a + jb` moves the edges by
:math:`v (a \sin\omega t + b \cos\omega t)`, later for a shift above zero. With :math:`H` and
:math:`E` the closed-loop and error transfers at 10 MHz, :math:`f_0` = 4 GHz and
:math:`\omega = 2\pi \cdot 10` MHz:

- oscillator pushing :math:`K_p` (Hz/V, complex), integrated to phase. A phase ahead brings the
  edges earlier, so the shift is :math:`-K_p E / (j \omega f_0)`
- reference path against the fb path: :math:`(S_{ref} - S_{fb}) H`. A later reference at the
  detector's flops makes the loop pull fb and the output later, and a later fb pulls them earlier
- pump offset: :math:`S_{cp} H`, complex, positive for charge into vcp with fb on time, as fb early
  gives; the loop settles where fb's lateness takes it back off, so the output follows it later
- driver delay: :math:`S_{drv}`, straight to the output

and the figure is :math:`V_{pp}` times the magnitude of their sum. Each part's own peak to peak
(``dj_vco_pp_ps``, ``dj_pump_pp_ps``, ``dj_paths_pp_ps``, ``dj_driver_pp_ps``) is printed beside it,
with their plain sum (``dj_aligned_pp_ps``, the worst phase alignment, which the model printed as
its figure before) and the phase of the total against the ripple (``dj_phase_deg``).

The oscillator's pushing is read under the ripple itself (``towlok.oscillator.ripple_pushing``).
The oscillator with its bias, coil, div2 and driver runs twice with vctrl held, once on a quiet
rail and once with 20 mV pp of 10 MHz on the rail that they share. Each tank edge of the rippled
run less the same edge of the quiet one gives the time shift, and its 10 MHz part over two whole
ripple periods from 104 ns after the tank's kick (``PUSHING_DWELL``) turns into frequency. The
bench fails if the two periods' pushing differs by more than a tenth. The static sensitivities of
small steps (``static_pushing``), each weighted by the rail's 10 MHz transfer to its node from an
AC run, are kept beside it in the parameters (``vco_static_iq_hz_per_v``) but no longer make the
figure: they read the tail gate and vvar, which follow the rail through filters of tens of ns, at
one instant after a step, and so miss the phase that those paths take at 10 MHz. At ff_cold they
put the pushing's quadrature part on the wrong side (failure note "Model: supply jitter inputs
read before the start settled").

The pump's offset is read under the ripple as well. Detector, pump and bias sit on a rail that
carries 20 mV pp of 10 MHz, with equal detector inputs and vcp held at 0.6 V, and the net charge
into vcp is taken over each reference cycle of one ripple period. The charge is turned into time
with the detector's own gain (charge per second of fb lateness, read 5 ps either side of the
alignment), and fb's lateness at the detector's flops is added back, because the reference
path's delay moves with the rail and belongs to the paths' part. :math:`S_{cp}` is the 10 MHz
part of that offset over the ripple's amplitude, with its sign and phase, each cycle placed at its
reference edge at the flops.

The paths' and the driver's delays per volt come from settled rail steps, so they are taken in
phase with the ripple.

The model bench with the complex sum, ``TOWLOK_JOBS=2 signoff sim signoff/towlok.toml model
--corner CORNER -j 1`` at tt and ff_hot and ``TOWLOK_JOBS=1`` at the others (2026-12-22 from 01:57
to 02:27, the code of commit b1608bc run before it was committed, schematics with the extracted
pump), in ps
pp of deterministic jitter, against the plain sum of the sign-off run of 2026-12-22 from 01:06
(commit 9831d39):

======== ============ =============== ========== ===== ===== ======
corner   parts added  complex sum     oscillator pump  paths driver
======== ============ =============== ========== ===== ===== ======
tt       3.23         1.66, -23 deg   1.00       1.62  0.44  0.09
ss_hot   2.98         2.96, -17 deg   0.62       2.48  0.02  0.14
ff_cold  4.10         2.47, -83 deg   2.66       0.85  0.25  0.06
ss_cold  8.36         6.95, +45 deg   3.62       4.23  0.35  0.22
ff_hot   2.85         2.00, -100 deg  1.93       0.37  0.15  0.07
======== ============ =============== ========== ===== ===== ======

The ripple bench below checks the complex sum at ff_cold and ss_cold only. The two pushing runs
add about a minute and a half of wall time to the model bench with two ngspice runs at once (tt
took 4.76 minutes).

Ripple bench
~~~~~~~~~~~~

The ripple bench checks the model against the whole transistor loop. You run it with::

    make ripple RIPPLE_CORNERS="ff_cold tt"

which runs ``benches/ripple.py`` through ``signoff sim longruns/ripple.toml`` at each corner
(``ff_cold`` alone by default), two ngspice runs side by side unless ``TOWLOK_JOBS`` says
otherwise. The bench finds the band and control voltage as the loop bench does, starts the loop
in lock with the filter at rest and fb on the reference, and runs it twice, once with 20 mV pp of
10 MHz on the shared rail (the supply of every block) and once without. Each run lasts 40 ns
before div8's release and 75 reference cycles after it, with steps of at most 1.25 ps (200 a
tank cycle). The first 25 cycles, one ripple period, let the start and the loop's response to the
ripple's onset die out. Every zero crossing of the differential output (outp - outn), rising and
falling, is paired with the same edge of the run without ripple, and the deterministic jitter is
the peak to peak of their difference over the next two ripple periods. Taking the difference
removes the start-up drift that both runs share. The bench fails if either run counts a wrong
number of tank cycles over that window or if an edge moves by more than a quarter of a tank cycle.

The bench also prints the 10 MHz part of the shift against the ripple, its in-phase and
quadrature amplitudes (``ripple_dj_inphase_ps``, ``ripple_dj_quadrature_ps``, a positive in-phase
part later while the rail is high) and its phase (``ripple_dj_phase_deg``), which the model's
``dj_phase_deg`` should match. Both runs are noiseless transients, so the figure is deterministic
jitter from the schematics with the extracted pump, never random jitter.

The bench's second part (``ripple_inputs``) steps the pushing and tail runs from 26, 104 and 152
ns and reads the pump's offset from the rail steps and from the ripple, at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 10 24 13 15 12 14 12

   * - Corner
     - Run
     - Ripple bench (ps pp)
     - 10 MHz sine (ps pp, phase)
     - Each ripple period (ps pp)
     - Model dj_pp_ps (ps pp, phase)
     - Bench CPU (s), wall (min)
   * - ff_cold
     - 2026-12-21 from 23:53, bench of 89c4bf3
     - 2.39
     - 2.35, not read
     - 2.33, 2.36
     - 4.10, parts added (d0c7769)
     - 2311, 20.0
   * - ff_cold
     - 2026-12-22 from 01:35, 46abf92
     - 2.39
     - 2.37, -80 deg
     - 2.33, 2.36
     - 2.47, -83 deg
     - 2399, 20.6
   * - ss_cold
     - 2026-12-22 from 01:56, code of b1608bc
     - 4.49 (missed)
     - 4.43, +46 deg
     - 4.49, 4.41
     - 6.95, +45 deg (missed)
     - 2474, 21.1
   * - ss_cold
     - 2026-12-23 from 07:50, 4ff20f7
     - 2.31
     - 2.26, +39 deg
     - 2.23, 2.31
     - 5.07, +41 deg (missed)
     - 5242, 44.8

Every run is from the schematics with the extracted pump, and every figure is deterministic jitter
of noiseless runs. The first ff_cold run was made with ``make ripple`` (the bench of commit
89c4bf3, whose loop decks are unchanged since); its two loop runs took 1127 and 1118 s of CPU side
by side. The output's shift is a 10 MHz sine of 2.35 ps pp, its second and third harmonics stay
below 0.013 ps pp and what is left scatters by 0.022 ps rms, so the runs resolve the shift well
below the figure. Both runs were in lock with a count error of 0, their offsets still drifting
together from -36 to -18 ps over the window as the oscillator's bias settles. The second and third
runs were made with ``TOWLOK_JOBS=2 signoff sim longruns/ripple.toml ripple --corner CORNER -j 1`` (the
ss_cold one on the code of commit b1608bc with the phase figures, whose loop decks are those of
46abf92), each loop run taking 1156 to 1203 s of CPU; the ff_cold run's phase was read afterwards
from its raw files with the same fit (``towlok.ripple.ripple_phasor``), outside the bench. The phase is that of the shift's sine against the rail's, so -80 degrees
puts the latest edges 80 degrees of the ripple (22 ns) after the rail's peak.

The first three rows are of the pump before its last two redraws (the coded up cascode gate,
then the wider down cascodes and dump switches), and the last is of the landed pump. Its run is
``make ripple RIPPLE_CORNERS=ss_cold`` on commit 4ff20f7, stopped once the ripple part had ended,
so its ``ripple_inputs`` part has no figures. Its loop runs took 2540 and 2546 s of CPU, against
1156 to 1203 s before, on a machine that ran the CI run's oscillator bench, whose cells have not
changed, at about half the speed of the CI run of commit 746bc27. Both of its
loop runs were in lock with a count error of 0 over 49 reference cycles. Its model figure is that
of the CI run of 2026-12-23 from 06:30 on the same commit.

On the landed pump the transistor loop meets the supply_dj row at ss_cold: its edges move by 2.31
ps pp against at most 4. The model reads 5.07, 2.2 times as much, with its phase 2 degrees from the
loop's, so there the model errs high, and the row, which sign-off judges on the model, stays
missed. The gap on the landed pump is not traced.

On the earlier pump the transistor loop missed the row at ss_cold, with 4.49 ps pp. The model's
figures in the earlier rows are those of the model bench with the complex sum and the pushing read
under the ripple (``TOWLOK_JOBS=1``, 2026-12-22 from 01:57 at ff_cold and 02:06 at ss_cold, the
code of commit b1608bc run before it was committed). At ff_cold the model read 4 % above the
transistor loop and 2 degrees from its phase. At ss_cold its phase agreed within a degree, but it
read 55 % above the transistor loop. That gap lay on the detector's side: fb's path delay read
under the ripple moved 10 % more than its settled rail steps said, and with it the sum would have
read 5.41 ps pp, which takes 1.5 of the 2.5 ps pp; the rest was not found (failure note "Model:
supply jitter inputs read before the start settled", Open).

Parameters
----------

``model.evaluate`` needs every key: a missing key raises ``KeyError``, and a malformed one
raises ``ValueError``. The bench calls ``model.evaluate_parts`` instead, which leaves out only
the rows whose keys are missing (see When a part fails).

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
   * - ``ripple.vco_hz_per_v``, ``vco_iq_hz_per_v``
     - pushing by 10 MHz on the shared rail, read under the ripple: its magnitude, and its
       in-phase and quadrature parts against the ripple
     - ``towlok.oscillator.ripple_pushing``
   * - ``ripple.vco_parts``, ``vco_static_hz_per_v``, ``vco_static_iq_hz_per_v``
     - pushing from the static steps through vdd, vvar and ib, kept beside it and not used
     - ``towlok.oscillator.ripple``
   * - ``icp_a``
     - pump current per code at vcp 0.6 V
     - ``towlok.pump.icp_per_code``
   * - ``pump_noise_a2_hz``
     - pump output current noise with both sources on
     - ``towlok.pump.noise``
   * - ``pump_on_s``
     - time both sources conduct each cycle in lock
     - ``towlok.pump.on_time``
   * - ``ripple.pump_offset_s_per_v``, ``pump_offset_iq_s_per_v``
     - pump offset per volt of 10 MHz ripple on the rail, its magnitude and its in-phase and
       quadrature parts against the ripple
     - ``towlok.pump.model_inputs``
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

Block measurements
------------------

Most block measurements are short runs of one cell with its real neighbours, and their
docstrings say how each figure is read. Two need more words.

The oscillator's phase noise takes the noise of vvar and of the tail current as frequency
modulation. The sensitivity to the tail current (Hz/A) comes from ``tail_pushing``, which
injects about 24 uA at the tail device's drain, where its noise enters, through an 80 kOhm
rppd. The frequency follows that current within a few ns, and vvar's creep over the step is
taken out with vvar's own sensitivity. The pushing run (``static_pushing``) steps ib as well,
but its 16 ns step reaches the tail through the tail gate's 20 pF only in part, so
it would read the tail's noise about ten times too low. Both runs step 104 ns after the tank's
kick, once the start-up drift has settled (see Supply jitter).

The cold start (``towlok.pump.startup``) starts the bias, the oscillator with its coil and
loads, and the pump with preset asserted into the filter, all from 0 V, with ``en`` rising at
50 ns. The detector is held in reset by ``pfd_en`` as the logic holds it, so its outputs are
replaced by sources at their reset levels: they only hold the pump's switches off, and the
detector's 55 devices cost a third of each Newton iteration. Kicks of 1 uA every 10 ns stand in
for the noise that starts a real tank. It runs as three transients:

1. The settled run starts from the operating point with everything on and one 1 mA kick, so
   the tank is at full swing within a few ns. The tank's amplitude and vctrl, averaged from 20
   to 40 ns, are the finals of the cold start. The bench fails if the amplitude moves by more
   than 2 % within that window. Its steps are held to 10 ps, because at ss_cold steps of 20 ps
   stopped with "timestep too small" while the tank rang up.
2. The bias phase runs beside it, with gear and steps of up to 200 ps, until the tail gate
   (``xvco.pbias``) has moved 70 % of its way from the rail to its settled level, which an
   operating point with everything on gives. The tail then carries almost no current and the
   tank rests. Gear damps the tank and the free-running div2, which this phase need not follow.
3. Every node voltage at that instant is handed to the oscillator run as ``.ic``. It runs with
   trap, a truncation limit (``trtol``) of 20 and steps of up to 20 ps, and ngspice stops it
   when the tank reaches 95 % of the settled amplitude, at 1.2 us at the latest. The tank's two
   sides start at their mean, because the coil's current cannot be handed over and a held
   difference would kick the tank far harder than the 1 uA kicks do. The bench fails if the tank
   swings more than 5 mV in the first 20 ns of this run (the oscillator would then have started
   in the bias phase), or if the run reaches its end below 95 %.

The start-up time is the later of two instants counted from ``en``: vctrl staying within 10 mV
of its settled value up to the end of the run (for at least its last 20 ns), and the tank's
amplitude staying above 90 % of its settled value. The amplitude is the largest
``|tank_p - tank_n|`` in each 0.5 ns, taken at the vertex of a parabola through the largest
sample and its neighbours, because the largest sample alone reads up to 3 % low at 20 ps steps.
The run from 90 % to 95 % shows that the amplitude stays above 90 %.

The paths' decks (``towlok/paths.py``) pin the nodes that only leakage holds, because at ss and
-40 C those nodes leave the matrix nearly singular and the solver gives up. Every transient
starts with the detector cleared and div8's ring at zero (``.ic``). Every operating point and
noise deck holds the detector's ``up_state`` and ``dn_state`` at 0 V with sources, which is the
armed state that a reference edge finds, and the fb path's decks put div8's 31 fF input load in
place of div8 unless the stage drives clk_2g or runs through div8's buffer. The failure note
"Model bench: no figure at ss_cold" gives the figures before and after.

Before 2026-12-21 the finals were taken over the last 50 ns of one run to 650 ns. At ss_hot the
amplitude was then still 5 % below its settled value and rising, so the start-up time followed
the end of the run (failure note "Model: cold start judged against an unsettled amplitude").
The settled finals move the figures by up to 34 ns, and the new run's steps and held detector
by 2 ns at most:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Old run, finals at 650 ns (ns)
     - Old run, settled finals (ns)
     - New run (ns)
   * - tt
     - 386.0
     - 390.0
     - 390.5
   * - ss_hot
     - 508.5
     - 542.5
     - 544.5
   * - ff_cold
     - 279.0
     - 279.0
     - 281.0

The old runs are those of ``signoff sim signoff/towlok.toml model`` on the bench before the
change, the new runs those of the same command after it (2026-12-21, and again in the runs of the
run-time section below), and the middle column reads the old waveforms against the new settled
run's finals. These are transistor figures of the cold-start circuit (schematics, extracted pump),
not model figures.

When a part fails
-----------------

A part of the bench that fails (an ngspice error, a measurement that finds no edge, a parameter
out of range) is reported on its own line, ``part NAME failed: REASON``, and its parameters are
left out of ``params.json``. The model then computes each group of rows that has its parameters,
and prints ``ROWS not measured: REASON`` for each group that has not. A row left unprinted fails
in sign-off as not measured, so no zero or stand-in figure is ever judged. A fault in the code
itself (a ``TypeError``, say) still stops the bench.

Note that the bench exits 0 after a failed part. The sign-off command asks a command bench to exit
non-zero when a simulation fails, and it counts such a run as failed as a whole, so the loop rows
would fall with a failed path deck. The part's own rows still fail as not measured, and the open
item ``model-bench-exit`` records the departure.

.. list-table::
   :header-rows: 1
   :widths: 20 28 52

   * - Group
     - Rows
     - Parameters it needs
   * - loop
     - ``bw_mhz``, ``peaking_db``
     - ``oscillator``, ``c_vctrl``, ``icp_a``, the filter
   * - jitter
     - ``jitter_rms_ps``
     - the loop's, ``vco_pn``, ``pump_noise_a2_hz``, ``pump_on_s``, the three path jitters
   * - supply
     - ``dj_pp_ps``
     - the loop's and every ``ripple`` key
   * - lock
     - ``lock_time_us``
     - ``oscillator``, ``icp_a``, ``startup_s``, the filter and ``c_vctrl``

A path's jitter uses its delay runs' edge slopes, so a failed delay run takes out both the jitter
and the supply rows, and a failed noise deck only the jitter row. The pump's figures come from one
part, so a failed pump run takes out every row.

Corner results
--------------

The model bench at the five corners of the locked limits, each run alone with two ngspice runs at
once (``TOWLOK_JOBS=2``, ``signoff sim signoff/towlok.toml model --corner CORNER -j 1``, from
00:04 to 00:20 on 2026-12-22, schematics with the extracted pump). These are model figures on
block measurements, and random jitter is an estimate. The jitter row is judged at tt only. The
supply jitter rows predate the pump's offset read under the ripple and the complex sum of the
parts; Supply jitter gives the figures with both.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
   * - random jitter (ps rms, estimate)
     - 0.3997
     - 0.7661
     - 0.3891
     - 0.6601
     - 0.6881
   * - supply jitter (ps pp), at most 4
     - 1.838
     - 2.343
     - 2.865
     - 6.699 (missed)
     - 2.500
   * - oscillator's part of it (ps pp)
     - 0.570
     - 1.096
     - 2.214
     - 4.666
     - 2.049
   * - bandwidth (MHz), 5.6 to 10.4
     - 8.096
     - 7.630
     - 6.175
     - 9.721
     - 2.572 (missed)
   * - peaking (dB), at most 1.5
     - 0.739
     - 0.759
     - 0.940
     - 1.258
     - 1.619 (missed)
   * - lock time (us), at most 15
     - 8.16
     - 8.16
     - 8.16
     - 8.16
     - 8.16
   * - band, residual, pump code
     - 9, 0, 9
     - 10, -1, 6
     - 8, 0, 8
     - 10, 1, 8
     - 9, 0, 9
   * - Kvco at the lock point (MHz/V)
     - -337.2
     - -383.6
     - -277.1
     - -450.4
     - -114.8
   * - cold start (ns)
     - 391.5
     - 546.5
     - 282.0
     - 488.0
     - 387.5
   * - wall time (min)
     - 2.37
     - 2.29
     - 2.36
     - 2.82
     - 2.11
   * - ngspice CPU (min)
     - 4.47
     - 4.29
     - 4.24
     - 5.28
     - 3.82

At ss_cold the oscillator's pushing is 39.0 MHz/V at its lock point (31.2 MHz/V through vdd),
against 5.2 MHz/V at tt, and its part alone exceeds the supply jitter's limit. At ff_hot the
varactor's gain has fallen to -114.8 MHz/V, so the trim cannot hold the bandwidth
(failure note "Oscillator gain halved at ff, 125 C and 1.14 V").

R1 at a tenth
~~~~~~~~~~~~~

The planted fault ``r1_tenth`` draws R1 at a tenth of its length, which measures 0.110 to 0.115
of its value at the five corners (the filter's AC run of ``towlok.trim.filter_values`` on the
patched schematic). The model on each corner's ``params.json`` above, with that R1, reads:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure with the fault
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
   * - bandwidth (MHz)
     - 2.318
     - 2.051
     - 2.248
     - 2.416
     - 1.444
   * - peaking (dB)
     - 9.74
     - 9.19
     - 11.51
     - 8.19
     - 15.0
   * - supply jitter (ps pp)
     - 0.658
     - 1.109
     - 1.934
     - 3.664
     - 1.987
   * - lock time (us)
     - 8.16
     - 8.16
     - 8.16
     - 8.16
     - 8.16
   * - random jitter (ps rms, estimate)
     - 0.756
     - 1.003
     - 1.187
     - 0.740
     - 2.374

Bandwidth and peaking fail by far at every corner, but both fail without the fault at ff_hot too,
so neither can judge it there. The supply jitter falls with the narrower loop, the lock time does
not move (the lock rule's summed counts stay within one of 256), and random jitter, judged at tt
only, reads 0.756 ps against 1.5. No row of this bench fails with the fault and passes without it
at all five corners. R1 at exactly a tenth gives the same verdicts (peaking 9.1 to 16.1 dB).

Run time
--------

The bench runs its ngspice jobs side by side, at most three at once (``TOWLOK_JOBS``), each
with ``set num_threads=1``. Two chains of dependent runs come first: the cold start (operating
point, settled run beside the bias phase, then the oscillator run) and the oscillator's chain
(the band table as two runs side by side, the curve, then the pushing, kick and tail runs side by
side with the varactor load next, and the two noise runs as soon as the kick run is in). Their
runs take a free slot ahead of the pump's runs, which go ahead of the paths' runs, and a slot that
a chain's run gives back is kept for that chain for 2 s (``towlok.spice.Slots``). The pump first
lines fb up with the detector's reference replica in one run of the detector alone at its rail,
and then runs its on-time run, its ripple run and the two runs of the detector's gain beside its
current and noise runs. Each run's CPU and wall time is written to ``run_times.json`` in the run folder, and
the bench prints each part's minutes.

The band table's cut falls ahead of band 4, so band 12 is still counted 12 ns after the bank's
largest capacitor switches. Read from a first dwell, band 12 came out 1.7 MHz higher at tt and
2.3 MHz higher at ss_hot, and the search's residual at ss_hot moved from -1 to 0.

With three runs at once the bench cannot end sooner than a third of its ngspice CPU, and it ends
within a few seconds of that bound. The cold start and the oscillator's runs take three quarters
of that CPU, and apart from the band table's cut their runs are as they were. What each run's
length rests on is given beside it: the oscillator's dwells in ``towlok/oscillator.py``, the
pump's cycles and the cold start in ``towlok/pump.py`` and the paths' delay runs in
``towlok/paths.py``.

The machine's speed changed by up to 40 % over 2026-12-21, so the bench before and after the
changes above was run back to back at tt, twice and in both orders (``signoff sim
signoff/towlok.toml model --corner tt``, schematics with the extracted pump):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Pair
     - Wall before (min)
     - Wall after (min)
     - ngspice CPU before (min)
     - ngspice CPU after (min)
   * - from 13:29, before first
     - 3.56
     - 2.67
     - 10.15
     - 7.67
   * - from 13:39, after first
     - 3.16
     - 2.72
     - 8.66
     - 7.83

Scaled by the CPU of the runs whose decks did not change, the CPU fell by 1 and 6 % and the wall
time by 2 and 10 %. At ss_hot and ff_cold the bench took 3.99 and 3.22 minutes with 11.6 and 8.8
minutes of CPU (runs of 13:14 and 13:19, one at a time, their speed not matched by a run before).
With the three corners side by side and nothing else running, each corner took 4.0 minutes
(``signoff sim`` of 14:01).
Every printed figure stayed the same to its printed digits at the three corners, except the pump's
offset per volt (0.03 % at tt and ss_hot) and the fb path's jitter (0.001 %), and the band,
residual and pump code did not change. The failure note "Model bench: wall time held by its CPU"
holds the attempts and the figures.

Tests
-----

``tests/test_model.py`` holds the model to known answers: the second-order loop's bandwidth,
peaking and step response, a proportional loop's exact decay, the continuous loop for a small
step, the sign of the oscillator curve, the jitter of a flat spectrum, the density of sampled
edge jitter, the noise limits in and out of band, the supply jitter of a known pushing, the
logic's timing for a known band table, a relock's trial of its held band, and failure on every
missing or malformed input. It also checks that a missing path jitter, path delay or loop input
leaves out only its own group of rows. ``tests/test_model_bench.py`` runs the bench's gathering
and printing on stand-in block results: a failed path noise deck leaves ``jitter_rms_ps``
unprinted with bandwidth, peaking, supply jitter and lock time printed, a failed delay deck takes
the supply jitter too, and a failed cold start only the lock time.

``tests/test_ripple.py`` and the ripple cases of ``tests/test_pump.py`` hold the ripple
measurements to known answers: the 10 MHz part of a sine under a mean and a slope, a known edge
delay of either sign between two runs, the worst ripple period whichever comes first, the pump's
offset from synthetic charges with a moving fb lateness and a detector gain a tenth above the
current, the pushing and tail steps placed at 104 ns, and failure on runs a cycle apart, windows
past the run and garbled charges.

Drift after lock
----------------

A loop that locks at one end of the temperature range must hold lock while the tank drifts to
the other end. The search leaves vctrl where the chosen band crosses 4.000 GHz, and the drift
must fit into what is left of that band's control range. When it does not, vctrl runs to a rail,
the logic flags a loss of lock and, unless ``no_relock`` is set, searches again.

You run the case with::

    make drift DRIFT_JOBS=2

It runs the oscillator bench (``benches/vco.py``) at tt and 1.2 V at -40 C and 125 C (corners
``tt_cold`` and ``tt_hot`` of ``drift/drift.toml``), about 4 minutes and 9 minutes of CPU on
three cores each, and then ``towlok/drift.py``, which takes under a minute. It prints the cases,
the loop's bandwidth at both ends and the margin of every band that locks, and writes
``drift.json`` and ``drift.png`` to ``build/drift/vco``. With ``DRIFT_BENCH=calibrate`` the same
target takes the band curves of the calibrate bench (0.3 to 0.9 V in steps of 0.1 V) and writes
to ``build/drift/calibrate``.

How the case runs
~~~~~~~~~~~~~~~~~

``towlok/drift.py`` replays the logic's sequence as the cold start above does, with the same
constants, and then keeps the windows running:

1. Cold start, search, trim and close at the start temperature, with fb 0.5 ns late at the
   release. The code comes from the committed trim table.
2. From 10 us after the first lock, the temperature ramps to the other end at 165 K/ms and then
   holds for 50 us. In every reference cycle each band's curve is interpolated linearly between
   the two tables at the temperature of that cycle.
3. The windows run back to back under the logic's lock and loss rules. After a loss with relock
   on, the sequencer waits ``RELOCK_HOLD_CYCLES``, tries the band it held, searches if that band
   counts more than ``HELD_BAND_COUNTS`` off, and closes again. The temperature at the end of the
   wait is held for the trials (about 6 us, about 1 K). With relock off the loop stays
   closed. A relock that fails ends the case, because the logic's further tries would count the
   same table.

The ramp covers the whole range in 1 ms, faster than a die can warm, so the loop's tracking lag
is the largest the part can see. Even so, the largest frequency error in lock during the ramp
was 33 kHz, so any slower ramp gives the same vctrl at each temperature.

The oscillator bench measures each band at 0.4 and 0.8 V only, the range over which the pump's
rows are judged. The model joins the two points with a line and holds the frequency at the end
values outside them, so a loop whose target leaves that range runs vctrl to a rail (0 V or vdd
in the model). The calibrate bench's curves show what this leaves out (see below).

The pump and filter are those of the committed calibration at its tt corner (27 C), held over the
ramp: the current of every code, R1, C1, C2, R3, C3 and the varactor's load. They set how the loop
settles and its bandwidth, not where vctrl sits in lock.

Each direction runs with the band from the search and with the band that has the least reserve
left at the end temperature, each with relock on and off. The second band is set as with
``manual_band`` and the band override at the restart, as after a search that went wrong, and
``manual_band`` is taken as cleared before the ramp, so that a relock searches.

Results
~~~~~~~

The figures below are model figures on schematic block measurements. They come from
``make drift DRIFT_JOBS=2`` on 2026-12-21 (finished at 09:03, with the relock of design review
E5), with the oscillator bench at tt, 1.2 V, -40 and 125 C and the pump and filter of the calibration at tt. A band's shift is taken at its lock
vctrl. The reserve left is how far the band could still move, in the direction of the drift, at
the end temperature before its lock vctrl leaves 0.4 to 0.8 V.

.. list-table::
   :header-rows: 1

   * - ramp
     - band (residual, code)
     - vctrl in lock (V)
     - shift (MHz)
     - reserve left (MHz)
     - relock on
     - relock off
   * - -40 to 125 C
     - 9 from the search (0, 9)
     - 0.6335 to 0.5464
     - -20.9
     - 35.2
     - no loss
     - no loss
   * - 125 to -40 C
     - 9 from the search (-1, 8)
     - 0.5464 to 0.6335
     - +27.2
     - 52.1
     - no loss
     - no loss
   * - -40 to 125 C
     - 8 set by hand (-2, 10)
     - 0.4954, leaves the range at 90.3 C
     - -30.1
     - -7.7
     - loss at 98.9 C, the held band 8 counts too low and the search at 99.3 C picks band 9,
       lock 10.4 us after the loss, vctrl ends at 0.5464 V
     - loss at 98.9 C, vctrl ends at 0 V, 7.72 MHz low at 125 C
   * - 125 to -40 C
     - 10 set by hand (+2, 11)
     - 0.7352 to 0.7793
     - +14.1
     - 6.6
     - no loss
     - no loss

.. image:: plots/drift.png

In the band from the search the loop holds lock both ways, and vctrl ends where the other
table's band crosses 4.000 GHz, within 0.1 mV. The vctrl move is not the shift over one Kvco,
because the band's slope between the bench's two points falls from 313 MHz/V at -40 C to
240 MHz/V at 125 C.

Band 8 set by hand leaves its range at 90.3 C, and the logic flags the loss at 98.9 C, once the
phase has slipped by more than two fb cycles. Until then the output was up to 1.9 MHz off with
``lock`` still asserted. With relock on, the new search restores lock in the band the search
would have chosen, after the wait of ``RELOCK_HOLD_CYCLES`` and a trial of the held band, which
counts too low to be kept. The previous relock, which searched at once, locked 8.1 us after the
loss (``make drift`` of 2026-12-20). With relock off, a loop that is off by less than about 7.8 MHz (half a count a window) passes the lock
test again after each loss, because two windows sum to within one count. In this case ``lock``
was asserted in 76 % of the windows after the first loss, with 25 losses, and only the sticky loss
bit shows that the loop has run off.

The calibrate bench's curves
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The two-point table is a poor guide to the curve's middle at 125 C, where the varactor's steep
region has moved down in vctrl. The calibrate bench at the same two corners measures 0.3 to
0.9 V. Its runs were made on 2026-12-20 (finished at 18:54 and 19:07) by the ``signoff sim``
commands of ``make drift DRIFT_BENCH=calibrate``, followed by its ``towlok.drift`` step.
Its curves tune on beyond 0.4 and 0.8 V, by 16 to 26 MHz down to 0.3 V and 5 to 9 MHz up to
0.9 V in bands 8 to 10. On them the model finds:

.. list-table::
   :header-rows: 1

   * - ramp
     - band (residual, code)
     - vctrl in lock (V)
     - shift (MHz)
     - reserve left (MHz)
     - bandwidth (MHz)
     - peaking (dB)
   * - -40 to 125 C
     - 9 from the search (+1, 10)
     - 0.6352 to 0.5161
     - -35.4
     - 63.0
     - 9.60 to 8.41
     - 0.89 to 0.75
   * - 125 to -40 C
     - 10 from the search (+1, 8)
     - 0.6834 to 0.7838
     - +28.0
     - 13.0
     - **4.62** to 5.60
     - 0.95 to 0.85
   * - -40 to 125 C
     - 8 set by hand (-2, 10)
     - 0.5135 to 0.3771
     - -42.5
     - 19.2
     - 8.89 to 6.21
     - 0.79 to 0.81

No case loses lock on these curves, because band 8 still reaches 4.000 GHz at 0.377 V. Note that
vctrl then sits below 0.4 V, where the pump's rows are not judged. The search at 125 C picks band
10 here (band 9 at 0.6 V is 28 MHz low on this curve, against 13 MHz on the two-point line), and
its lock at 0.683 V lies where the curve has flattened to -217 MHz/V. With code 8 the bandwidth is
then 4.62 MHz, below the specification's lower limit of 5.6 MHz. The tt corner at 125 C is not
one of the five sign-off corners, but it is a corner of the specification's ranges, so the
bandwidth row misses there (pending ``vco-gain-tt-hot``); the failure note "Oscillator gain low
at tt and 125 C after a search there" records the case. Here Kvco is the slope of the curve's segment at the lock vctrl,
and the bandwidth and peaking are those of the loop gain above with that Kvco.

What the case leaves out
~~~~~~~~~~~~~~~~~~~~~~~~

Only tt at 1.2 V was run. The tank's move between the two temperatures is taken as linear, and
the pump and filter as those of 27 C. The calibrate runs at -40 and 125 C give 296 and 291 uA at
code 8 and R1 of 4909 and 5045 Ohm, against 291 uA and 4951 Ohm used. The relock's preset, the
divider and the detector are those of the model, and no transistor run of a drift was made.

``tests/test_drift.py`` holds the drift code to known answers on made-up tables: a shift inside
the range moves vctrl by the shift over Kvco in both directions, a shift beyond it loses lock at
the expected temperature and relocks in the expected band after a miss of the held band, with
the logic's relock timing, vctrl ends at the rail on the side of the drift with relock off, and a
missing or garbled bench run fails.
