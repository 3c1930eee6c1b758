Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a second reading
added the cases C1 to C6. Each row gives the failing case, how badly it hurts, the fix (or why
there is none) and the test or run that covers it. Where the covering part is not built yet, the
row names that part, and the case stands in ``signoff/pending`` until it lands.

Severity is one of: blocks a row (a limit of the specification would be missed), blocks CI, costs
a redesign.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With Icp 200 uA, Kvco 250 MHz/V, R1 14 kOhm and C1 11 pF, second-order formulas give
       8 MHz, but the third-order loop with the half-period sampling delay gives 11.3 MHz and
       1.06 dB, and no trim window meets both bandwidth and peaking.
     - blocks a row
     - The filter is sized on the whole loop (``towlok.loop``): Icp 300 uA, R1 4.95 kOhm,
       C1 79 pF, C2 2 pF, R3 1.89 kOhm and 0.7 pF at vctrl give 8.1 MHz and 0.72 dB, and
       6.4 to 9.7 MHz within 0.9 dB for a gain within 20 %.
     - ``tests/test_loop.py`` (closed form of the second-order loop, and the full loop's
       figures). With the tt figures of the whole run (Icp 291 uA from the pump match bench,
       Kvco -362 MHz/V and 417 fF from the oscillator bench) the same calculation gives 8.07 MHz
       and 0.73 dB. That is a calculation on schematic figures, not the model's rows, which will
       hold it at each corner after trim (model not built yet).
   * - R2
     - The varactor loads vctrl with more than C2, which raises peaking to 1.8 dB.
     - blocks a row
     - The varactor's capacitance on vctrl is counted in C3 and C2 is 2 pF. The drawn C3 is
       0.28 pF beside the varactor's 0.40 to 0.46 pF.
     - The vco bench prints ``cvctrl_ff`` at each corner.
   * - R3
     - A varactor DC-coupled to the tank steps near vctrl 0.1 V or 1.1 V, so Kvco varies 3 to 90
       times over 0.4 to 0.8 V.
     - blocks a row
     - The varactor is coupled to the tank through cap_cmim and biased from vvar (0.20 V), with
       its step at vctrl 0.6 V. Its gates are on vctrl, so Kvco is negative and the detector's up
       drives the pump's down.
     - The vco bench's bands and Kvco at the three corners (-331 to -389 MHz/V at 0.6 V).
   * - R4
     - A trim table indexed by band alone corrects a Kvco spread that lock never sees, and cuts
       the bandwidth by 14 % at ss_hot.
     - blocks a row
     - The trim takes the band and the search's residual count, from a table of Kvco where each
       band crosses 4.000 GHz, at three corners.
     - Logic bench and model rows after trim (logic and model not built yet).
   * - R5
     - A driver tail from the plain beta multiplier gives 385 mV pp at -40 C.
     - blocks a row
     - The driver's tail is the bias cell's 1/R current, so the swing is a resistor ratio.
     - ``output_swing`` at three corners (loop bench): 482 mV pp at ss_hot is the lowest.
   * - R6
     - At 1.14 V neither an NMOS nor a PMOS input pair covers 0.4 to 0.8 V.
     - blocks a row
     - The error amplifier has a complementary input stage.
     - ``static_phase_error_corners`` at vctrl 0.4 and 0.8 V (pump bench), at most 2.3 ps.
   * - R7
     - The sequencer's only entry is reset, so a transistor run would spend 5.7 us in the wait,
       search and trim, and div8's phase is unset.
     - blocks CI
     - Manual band, manual icp and start closed skip to the close step, and div8's reset release
       sets the phase step.
     - The loop bench drives the codes and div8's reset itself; the logic bench case for this
       entry comes with the logic (not built yet).
   * - R8
     - A window handshake into the fb domain hangs on a dead oscillator, a reset in mid-search
       leaves a stale count, and a free-running CML divider counts near 256.
     - blocks a row
     - A free-running Gray-coded fb counter sampled in clk_logic, and band_fail when counts
       barely move.
     - Logic bench cases (logic not built yet).
   * - R9
     - Locked at -40 C with the band up to 44 MHz off, vctrl sits 24 mV from a rail and the
       tank's drift unlocks the loop, with no new search.
     - costs a redesign
     - Kvco 350 MHz/V against a 45 MHz step leaves about 40 MHz of drift range, and loss of lock
       restarts the search unless a register bit forbids it.
     - The model's drift case and a logic bench relock case (not built yet).
   * - R10
     - A count-only lock detector reads 254.7 for a loop railed 20 MHz low, and 255 for a
       slipping one.
     - blocks a row
     - The logic adds up (count - 256) over windows, which is the phase in fb cycles.
     - Logic bench cases at 20 MHz and 1 MHz offsets (logic not built yet).
   * - R11
     - The fb path's 120 ps of CMOS delay, absent from the reference path, moves the fb edge by
       3.2 to 5.0 ps pp under 20 mV of ripple.
     - blocks a row
     - The reference passes through a replica of div8's output stage and buffer inside the
       detector. Both detector paths move 44.6 and 45.0 ps per 100 mV at tt. div2's
       CML-to-CMOS converter moves 34.6 ps per 100 mV and has no replica yet, so the fix is
       only partly in.
     - The detector's and divide-by-2's block decks print the supply sensitivities; the model's
       supply_dj row will judge the residual (model not built yet).
   * - R12
     - A settle from a large step plus the model could exceed 30 minutes of CI at ss_hot.
     - blocks CI
     - The loop bench presets the band and the filter from short oscillator runs through the real
       filter, and takes a 200 ps step, 0.34 us in all, with its minutes set.
     - The loop bench prints its simulated time and CPU time at each corner (about 6 minutes
       each).
   * - C1
     - The band search counts fb while div8 is held in reset, so every trial band counts 0 and
       the search raises band_fail on a good chip.
     - blocks a row
     - div8's reset is released when the oscillator starts, and asserted again briefly before
       the aligned release that closes the loop. The logic bench's fb stops while div8 is in
       reset or the oscillator is off.
     - Logic bench (not built yet).
   * - C2
     - No bench starts the bias and oscillator from off, so a start-up slower than the 0.7 us
       wait would go unseen.
     - blocks a row
     - A transient of the bias, oscillator and preset filter from en low and discharged nodes,
       whose settling time the model takes and holds against the sequencer's wait.
     - The bias cell's own start-up deck; the corner bench and the model's use of it come with
       the model (not built yet).
   * - C3
     - Ripple on vvar tunes the varactor like vctrl, and is missing from the jitter rows.
     - blocks a row
     - vvar is made from the 1/R current into an rppd to vss, so it follows neither the rail
       nor the mobility, and a 30 pF shunt ahead of its series resistor filters the mirror's
       ripple current (13.6 mV per volt of 10 MHz ripple at tt).
     - The oscillator bench now runs with the transistor bias on the same rail. Pushing through
       vvar and its noise enter the model's rows (model not built yet).
   * - C4
     - An error amplifier built as a unity-gain buffer on the dump node hides an up/down
       mismatch that moves with the rail.
     - blocks a row
     - The amplifier drives the gate of the up-current mirror and holds the middle node of an
       always-on replica branch at vcp, so the up current matches the down current at the
       output's own voltage.
     - The project's row ``pump_current_match`` (each switch on alone, vcp held at 0.4, 0.6 and
       0.8 V, every corner and so every supply) and the ``static_phase_error`` rows over corners
       and mismatch. The planted fault with the amplifier's inputs swapped fails them.
   * - C5
     - When the reference stops, clk_logic stops too, so lock stays asserted while the output
       runs off to the bottom of the band.
     - blocks a row
     - A watchdog clocked by fb clears lock and sets the sticky bit when clk_logic has not
       toggled for about 32 fb cycles.
     - Logic bench case with the reference stopped (logic not built yet).
   * - C6
     - After a cycle slip with auto-relock off, the lock sum stays at its slipped value, so lock
       never returns although the output is right.
     - blocks a row
     - The sum and its starting sample are cleared when loss of lock is declared, and after each
       window pair that fails to qualify while lock is low.
     - Logic bench recovery case with auto-relock off (logic not built yet).
