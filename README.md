# Towlok

Towlok is a 4.000 GHz clock generator IP for the transmit side of a die-to-die link, in IHP SG13G2
1.2 V CMOS (1.2 V +-5 %, -40 to 125 C). An integer-N charge-pump PLL multiplies a 250 MHz reference
by 16 with an LC oscillator and forwards the clock through a CML driver into 0.5 pF on each pin.
Its charge pump holds its up and down currents matched with an error amplifier, so supply noise
from the busy digital die beside it does not turn into pump mismatch.

```
            +-----+ up/dn +--------------+ vcp +-----------+ vctrl +-----------------+ 4 GHz +-----+
 ref_in -+->| pfd |------>| cp           |---->| lf        |------>| vco + coil      |------>| drv |--> outp/outn
 250 MHz |  |TSPC |       | error amp,   |     | R1 C1 C2  |       | 4-bit cmim bank |       | CML |    0.5 pF each
         |  +-----+       | replica,     |     | R3 C3     |       | MOS varactor    |       +-----+
         |     ^ fb       | 4-bit Icp    |     +-----------+       +-----------------+
         |     |          +--------------+                                  | 4 GHz
         |     |                                                       +------+  2 GHz  +---------+
         |     +-------------------------------------------------------| div2 |-------->| div8    |
         |                fb 250 MHz <---------------------------------| CML  |         | TSPC /8 |
         |                                                             +------+         +---------+
         +--> div4 (TSPC /4) --> clk_logic 62.5 MHz
 bias: beta multiplier with start-up and 1/R currents --> every analog block
```

## Results

Every figure below comes from the whole `signoff run` of `signoff/cp.toml` and
`signoff/towlok.toml` that `.ci/run` made on a clean clone on 2026-12-26 from 18:02 (commit
4072ac5, the detector and its reference replica path split into separate instances for the static
phase error at the `ref` pin), in ngspice at the five corners,
unless its row or paragraph names another run. The pump is simulated as its extracted layout
(capacitance only), and every other cell as its schematic (xschem netlists with the kit's junction
areas and estimated wire loads). The corners are tt (1.2 V, 27 C), ss_hot (ss, 1.14 V, 125 C,
worst-case passives), ff_cold (ff, 1.26 V, -40 C, best-case passives), ss_cold (ss, 1.14 V, -40 C,
worst-case passives) and ff_hot (ff, 1.14 V, 125 C, best-case passives). Figures marked model come
from the phase-domain model on block measurements of the same run, and random jitter is an
estimate. The loop is judged in two runs (see Benches). Figures marked settling come from the
settling run around a behavioural oscillator and dividers fitted at the corner, and figures marked
transistor from the run with every block on transistors. The run ends SIGNOFF OPEN. The rows that
are not met and the parts not built yet stand in `signoff/pending`.

| row | limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| lowest frequency of band 0 (GHz) | at most 3.92 | 3.603 | 3.520 | 3.677 | 3.520 | 3.668 | vco |
| highest frequency of band 15 (GHz) | at least 4.08 | 4.370 | 4.334 | 4.375 | 4.369 | 4.333 | vco |
| smallest overlap of adjacent bands (steps) | at least 0.25 | 1.27 | 1.11 | 1.27 | 1.45 | 0.63 | vco |
| Kvco at vctrl 0.6 V, band nearest 4 GHz (MHz/V) | (350 planned) | -358 | -375 | -312 | -404 | -154 | vco |
| varactor capacitance on vctrl at the lock point (fF) | (part of C3) | 423 | 381 | 464 | 385 | 599 | model |
| static phase error, nominal devices, vctrl 0.4/0.6/0.8 V, worst (ps) | at most 20 | 5.45 | 6.26 | 6.53 | 2.57 | 9.04 | pump |
| static phase error, 10 mismatch samples at tt, worst of 30, timed at `ref_late` (ps) | at most 20 | 8.97 |  |  |  |  | pump |
| static phase error, 10 mismatch samples at each corner but tt, worst of 30 each, timed at `ref_late` (ps) | at most 20 (project row) |  | 16.33 | 8.36 | 12.30 | 18.11 | pump |
| static phase error at the `ref` pin, 10 mismatch samples, mean +- 3 sigma, worst vctrl (ps) | -20 to 20 (project row) | +19.38 | -29.67 | +16.36 | -22.93 | -29.07 | pump |
| static phase error of the pump alone, code 8, vctrl 0.4/0.6/0.8 V, worst (ps, Magic's netlist) | at most 20 | 11.88 | 6.17 | 12.66 | 3.18 | 8.12 | pump_alone (cp.toml) |
| up/down current mismatch, codes 8 and 15, worst (%) | at most 2 (project row) | 0.20 | 0.45 | 0.23 | 0.09 | 0.83 | pump_match |
| error amplifier's phase margin, codes 8 and 15, vctrl 0.4/0.6/0.8 V, least (degrees) | at least 45 (project row) | 81.9 | 88.0 | 72.5 | 84.0 | 83.9 | cp_loopgain |
| error amplifier's DC loop gain, codes 8 and 15, vctrl 0.4/0.6/0.8 V, least (dB) | at least 30 (project row) | 56.2 | 46.3 | 60.0 | 52.9 | 41.9 | cp_loopgain |
| reference spur at 4 GHz +- 250 MHz (dBc) | at most -42 | -81.1 | -77.7 | -84.1 | -80.9 | -79.2 | spur |
| ripple on vctrl at 250 MHz in lock (uV) |  | 145 | 164 | 98 | 99 | 174 | spur |
| wander of vctrl in lock, over 32 reference cycles (uV pp) | at most 620 (project row) | 10.5 | 13.5 | 8.3 | 38.8 | 2.2 | spur |
| div8 from any of its 16 states to the count (cycles) | at most 8 (project row) | 3 | 3 | 3 | 3 | 3 | div8_states |
| div8 let go one edge into a clock high for 270 ps, to the count (cycles) | at most 8 (project row) | 4 | 4 | 4 | 4 | 4 | div8_states |
| random jitter 10 kHz to 100 MHz, estimate (ps rms, model) | at most 1.5 (tt) | 0.363 |  |  |  |  | model |
| supply jitter, 20 mV pp of 10 MHz on the rail (ps pp, model) | at most 4 | 2.98 | 3.04 | 3.28 | 5.76 | 2.31 | model |
| bandwidth after trim (MHz, model) | 5.6 to 10.4 | 8.00 | 7.55 | 6.13 | 9.71 | 2.54 | model |
| peaking after trim (dB, model) | at most 1.5 | 0.74 | 0.75 | 0.94 | 1.25 | 1.63 | model |
| cold start to lock, search included (us, model) | at most 15 | 8.16 | 8.16 | 8.16 | 8.16 | 8.16 | model |
| band, residual and pump code after the search (model) |  | 9, 0, 9 | 10, -1, 6 | 8, 0, 8 | 10, 1, 8 | 9, 0, 9 | model |
| cold start of bias, oscillator and preset filter (ns) | below the 1024 ns wait | 391.5 | 547.0 | 282.0 | 488.0 | 387.5 | model |
| lock error, last 20 reference cycles (ps, settling) | at most 50 | 4.99 | 3.10 | 7.38 | 4.57 | 1.06 | loop |
| drift of the mean offset (ps, settling) | at most 2 (project row) | 0.15 | 0.15 | 0.09 | 0.18 | 0.30 | loop |
| phase step at the release (ps, settling) | at least 150 (project row) | 201.4 | 205.6 | 201.3 | 204.7 | 200.3 | loop |
| count error, last 20 reference cycles (transistor) | 0 | 0 | 0 | 0 | 0 | 0 | loop |
| gap to the model's response to its own 60 ps step, last 20 cycles (ps, transistor) | at most 12 (project row) | 3.4 | 7.0 | 4.9 | 8.3 | 2.9 | loop |
| part of a 60 ps step removed, against the model's (transistor) | 0.5 to 1.5 (project row) | 1.04 | 1.03 | 1.07 | 1.01 | 1.02 | loop |
| model against the loop, largest gap of the two runs (% of step) | at most 20 | 6.6 | 11.9 | 9.5 | 14.5 | 5.9 | loop |
| the same, model without the measured start disturbances (% of step) |  | 14.8 | 15.8 | 17.6 | 17.4 | 9.0 | loop |
| differential output swing, 0.5 pF a pin (mV pp, transistor) | at least 400 | 576 | 490 | 590 | 550 | 463 | loop |
| duty cycle of the worst output cycle (%, transistor) | 47 to 53 | 50.0 | 50.0 | 50.0 | 50.0 | 50.0 | loop |
| power in lock, driver included (mW, transistor) | at most 36 (tt) | 15.4 |  |  |  |  | loop |
| blocks as stand-ins (transistor) | 0 (project row) | 0 | 0 | 0 | 0 | 0 | loop |
| logic bench failed checks, closed around the model | 0 | 0 of 204 |  |  |  |  | logic |
| logic outputs unknown after reset (Icarus) | 0 | 0 |  |  |  |  | logic |

Four rows miss and stand in `signoff/pending`. The static phase error at the `ref` pin, judged
as mean +- 3 sigma over the ten mismatch samples, reads -29.67 ps at ss_hot (vctrl 0.8 V), -22.93
at ss_cold (0.6 V) and -29.07 at ff_hot (0.8 V) against 20 in magnitude, and holds at tt (+19.38)
and ff_cold (+16.36). The two rows that judge every one of the ten samples are met only on those
fixed draws, and they time the reference at `ref_late`, so the mismatch of the detector's
reference replica path is not in their figure. Before this change the ten draws spanned 23.7 ps at
ss_hot and 33.4 ps at ss_cold, and mean +- 3 sigma at the pin passed 20 ps at every corner (from
+21.09 at ff_cold to -30.63 at ss_hot, runs of 2026-12-26 from 15:14 and 16:20), so other draws
of the same statistics read past 20 ps. The replica path and the detector's flops, output branches and reset gate are now split
into separate instances, which narrows the spread at the pin at ss_hot from about 8.3 to about
5.7 ps rms (hand runs with one group's draws on at a time). On ten other draws at ss_hot
(`--seed 1000`) the row reads +28.74 ps at 0.4 V. What remains is the pump's mirror mismatch over
the reset pulse, the detector's and the replica path's own spread, and a nominal zero that moves
by up to 12.4 ps from vctrl 0.4 to 0.8 V at the hot corners (failure note on the static phase error
at the reference pin). The worst nominal zero is 9.04 ps (ff_hot, 0.8 V), and the worst fixed
sample 18.11 ps (ff_hot, 0.8 V, sample 2).

The supply jitter reads 5.76 ps pp at ss_cold against 4 (model), where the oscillator's part
(3.62 ps pp) and the pump's ripple offset (3.66) are its largest parts. It was 5.07 before the
detector's output branches were resized for the mismatch run at ss_hot and 5.25 before the
detector was split for the static phase error at the pin. That row binds at every corner and now
holds at two of them, so it was weighed above this growth at one corner where the supply row
already missed. The whole transistor loop with the same ripple on the pump and detector of commit
4ff20f7 moved the output's edges by 2.31 ps pp there, within the limit, with its phase 2 degrees
from the model's (`make ripple RIPPLE_CORNERS=ss_cold`, run of 2026-12-23 from 07:50,
doc/model.rst, Ripple bench), so the model errs high at ss_cold; sign-off judges the row on the
model, and it stays missed until the model meets it. At ff_hot the varactor's gain falls to -115
MHz/V at the lock point (band 9, 0.651 V), so bandwidth (2.54 MHz) and peaking (1.63 dB) miss. The
bandwidth row also misses at tt, 1.2 V and 125 C (4.62 MHz, model on the calibrate bench's
curves). Because both rows fail at ff_hot without it, the planted R1 fault cannot be judged.

The other static phase error rows hold, the pump alone with 7.3 ps of margin (12.66 ps at
ff_cold). The settling run's lock error is mostly its steady offset in lock (4.86 ps of the 4.99
at tt, `settling_lock_offset_ps`).

The whole transistor loop for 1 us (`make loop-full`, design review E12) was run at tt (commit
bf52e48, run of 2026-12-22 from 01:38) and at ss_cold (`signoff sim longruns/towlok.toml loop
--corner ss_cold` on the loop bench of commit 5e82b25, run of 2026-12-22 from 00:25), on the
extracted pump as it was drawn before its last two redraws (the coded up cascode gate, then the
wider down cascodes and dump switches). It has not been run on the landed pump and detector:

| figure | tt | ss_cold |
|---|---|---|
| lock error, last 20 reference cycles (ps) | 3.20 | 7.04 |
| count error | 0 | 0 |
| drift of the mean offset (ps) | 0.25 | 0.17 |
| model gap (% of the 200 ps step) | 5.2 | 15.7 |
| differential output swing (mV pp) | 576.5 | 550 |
| duty cycle, worst cycle (%) | 49.99 | |
| power in lock (mW) | 14.91 | 12.5 |
| band and vctrl in lock | 8, 0.481 V | 10, 0.660 V |
| wall time (min) and CPU (s) | 16.8, 1009 | 18.1, 1083 |

A run at tt on commit ab6308c (2026-12-21 from 23:44), before the loop bench's pinned starts, read
3.23 ps, 0, 0.25 ps and 5.2 % in 16.1 minutes. All three took under 30 minutes on this machine, while the run of 2026-12-21 from 06:51 took 48 minutes
at tt on a slower one, so the sign-off keeps the two runs (open item `loop-full-in-signoff`).

The drawn pump measures 178.0 x 225.05 um (40083 um2, `cp.area_um2`) with 1561 fF of extracted
wiring capacitance, passes the kit's DRC deck with no error and matches its schematic in LVS
(`signoff run signoff/cp.toml -j 3` on 2026-12-23 from 01:10, SIGNOFF PASS, 3.1 minutes; see the
design note Charge pump layout, Results).

The logic synthesises to 1231 cells and 19030 um2 on the kit's standard cells at the typical
Liberty corner (`make logic` in the same CI run). The logic bench, closed around the model with
each corner's calibration, passes all 204 of its checks. It reaches lock 8.15 us after `rst_n`
rises in its cold starts at tt, ss_hot and ff_cold, rides through an fb outage of 5 us with no `band_fail` and of 20 us with
`band_fail` raised and lowered again (design review E5), and at ff_cold a relock searches again
instead of keeping a held band that the trim table cannot serve (E15).

### CI time

The run took 80 minutes on 8 cores: build and tests 1 (`make check`, 629 tests, `make logic` and
`make extract`), `signoff/cp.toml` 2, the spec check of `signoff/towlok.toml` 58.8 and its faults
check 16.9, which caught three of the four planted faults and left `r1_tenth` open (see Results).
It misses the three limits set for CI at five corners (60 minutes in all, 40 for the spec check
and 12 for the faults), and the miss stands in `signoff/pending` as `ci-time`. For its first 45
minutes a second-draw run of the pump bench took two more cores beside it. The bench minutes of
this run, from each run folder's file times (`towlok.bench_times`, printed by `.ci/run`), were:

| bench | runs | longest run (min) | run minutes summed | from (min) | to (min) |
|---|---|---|---|---|---|
| loop | 5 | 25.4 | 124.4 | 0.0 | 25.4 |
| model | 5 | 13.3 | 61.1 | 0.0 | 24.5 |
| spur | 5 | 8.5 | 27.6 | 13.3 | 29.2 |
| pump | 165 | 2.9 | 218.9 | 24.5 | 57.9 |
| vco | 5 | 5.0 | 23.3 | 34.4 | 39.8 |
| logic | 1 | 1.8 | 1.8 | 35.9 | 37.7 |
| div8_states | 5 | 1.7 | 7.8 | 56.8 | 58.8 |
| pump_match | 30 | 0.0 | 0.7 | 57.3 | 57.7 |
| cp_loopgain | 30 | 0.1 | 1.1 | 57.7 | 58.1 |

The planted faults' runs took 10.5 (amplifier_swap), 0.9 (band_search_side), 6.2
(div8_plain_twist) and 16.8 minutes (r1_tenth, the model bench at five corners). Every bench took
about 1.9 times its minutes of the CI run of commit 6036aa8 on 2026-12-23 (the loop bench's longest
corner 25.4 against 13.4 minutes, the pump bench's 165 runs 218.9 against 115.4 run-minutes), the
loop bench among them, whose cells changed only in the detector. How much of the pump bench's
growth comes from the detector's larger netlist (182 devices against 66) was not separated from
the machine's speed and load.

![Transistor loop at tt](doc/plots/lock_tt.png)
![Oscillator bands](doc/plots/tuning.png)
![Phase noise by source at tt, estimate](doc/plots/phase_noise_tt.png)

The plots are made from the same run by `make plots` (`towlok/report.py`).

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice (45 or later), xschem, Icarus Verilog 13
(`iverilog`, `vvp`), Yosys with `read_slang`, Magic and netgen, a Python with the `klayout` module
named by `$PYTHON_EXE` (for the pump's layout), Python 3.11 or later, and `signoff`, the sign-off
command installed on this machine: the project needs it, and only its verdict SIGNOFF PASS is signed
off. The first `make` builds a Python environment in `.venv` with NumPy, SciPy, Matplotlib, pytest
and cocotb 2.

| command | what it does |
|---|---|
| `make` | netlists the cells, runs the whole transistor loop at tt, and writes its plots and results table |
| `make check` | netlists the cells and runs the tests of the measurement, model and logic code |
| `make layout` | draws the pump in Magic (`layout/cp.tcl`) into `build/layout/cp.gds` |
| `make extract` | extracts the pump (`signoff extract`) and joins its equal fingers for the loop's benches (`build/layout/cp_joined.spice`) |
| `make layout-plot` | draws `doc/plots/cp_layout.png` from the pump's GDS |
| `make logic` | synthesises the control logic with Yosys onto the kit's standard cells, and fails on a latch or an unmapped cell |
| `make ref-path-table` | runs the pump bench with nominal devices at the five corners and writes the detector's nominal ref pin to `ref_late` delays to `benches/pump_ref_path.csv`; rerun it after a change to the detector, div8 or the bias, since a nominal pump run fails while its delay differs from the table by more than 0.05 ps |
| `make trim` | runs the calibration bench at tt, ss_hot and ff_cold and regenerates the pump-trim table (`rtl/trim_table.svh`, `towlok/calibration.json`) |
| `make crossings` | runs the short benches at the five crossing corners, outside CI (`doc/crossings.rst`) |
| `make loop-full` | runs the whole transistor loop for 1 us at tt, outside CI (`longruns/towlok.toml`) |
| `make ripple` | runs the whole transistor loop in lock with and without 20 mV pp of 10 MHz on the shared rail at ff_cold, outside CI (`longruns/ripple.toml`, `doc/model.rst`) |
| `make drift` | runs the oscillator bench at tt and 1.2 V at -40 and 125 C, then the model's drift case between them (lock at one end, ramp to the other, relock on and off), outside CI (`doc/model.rst`) |
| `make bringup` | runs the loop at tt with stand-ins, one block on transistors at a time (`bringup/towlok.toml`) |
| `signoff run signoff/towlok.toml` | runs every bench at every corner and judges each row of the specification |
| `signoff run signoff/cp.toml` | judges the drawn pump: DRC, LVS and its own static phase error on Magic's extraction |
| `signoff sim signoff/towlok.toml BENCH --corner tt` | runs one bench at one corner while you design |

`make` writes its plots and table to `build/plots` and ends with the status of `signoff sim`. CI
(`.ci/run`) builds everything from a clean clone, runs the tests and the logic's synthesis, runs the
whole `signoff run` on each configuration (`signoff/cp.toml`, then `signoff/towlok.toml`), prints
the minutes of each step, and prints the open items of `signoff/pending`.

## Design

Each leaf cell is an xschem schematic in `xschem/`, netlisted into `build/netlist/`. The top level
`spice/towlok_analog.spice` wires them, with the coil model `spice/coil.spice` outside every cell.
The control logic is SystemVerilog in `rtl/`.

| cell | function |
|---|---|
| bias | beta multiplier with start-up, 1/R currents for the pump and driver, vmid and the varactor bias vvar |
| pfd | TSPC phase-frequency detector with a reset delay, and a replica of the fb path's converter, output stage and buffer in the reference path |
| cp | charge pump whose error amplifier holds an always-on replica branch at vcp, with cascode mirrors, a 4-bit current code and a preset buffer of vmid |
| lf | third-order passive filter of rppd and cap_cmim |
| vco | NMOS-PMOS cross-coupled LC oscillator, PMOS tail, 4-bit cmim bank, MOS varactor coupled through cmim |
| div2 | CML divide-by-2 with a CML-to-CMOS converter |
| div8 | TSPC divide-by-8 to 250 MHz with a self-correcting twist, with reset |
| div4 | TSPC divide-by-4 of the reference, clocking the logic at 62.5 MHz |
| drv | CML pre-driver and output stage with rppd loads, tail from the 1/R current |
| logic (`rtl/`) | sequencer, binary band search on a Gray fb counter, pump trim from a generated table, lock and loss of lock on the summed count, reference watchdog, registers |

The pump is drawn in Magic by `layout/cp.tcl`, which places the kit's own device generators and
draws its wires. Its mirrors are interdigitated and its amplifier's pairs common-centroid, with
dummies, and vcp runs between grounded wires away from the switch drives (`doc/layout.rst`).
`signoff/cp.toml` judges the drawing and the pump alone on Magic's extraction. Every bench of
`signoff/towlok.toml` that holds the pump simulates its extraction (capacitance only), with Magic's
equal parallel fingers joined into one device each by `towlok/extraction.py`, which simulates the
same in less than half the time (design review L2). The other cells are still schematics with
estimated wire loads.

The coil is 2 nH rather than the 1 nH first planned, so 1 mA of tail gives a 0.28 V single-ended
swing at tt; 3 mA with 1 nH would double the varactor's load on vctrl for the same Kvco. The
cross-coupled PMOS sit in their own n-well on the tail node, and 20 pF from the tail's gate to vdd
holds its gate-source voltage against rail ripple, so the oscillator's supply pushing stays within
the budget of 20 MHz/V at every corner.

The error amplifier of the pump holds the middle node of an always-on replica branch (a replica
up source, two switches held on and a replica down source) at vcp by driving the gate of the up
current mirror. The up current then equals the down current at the output's own voltage, over
0.4 to 0.8 V and over the supply. The output switches sit below the cascodes, and each steers its
source's current either to vcp or to a rail, so the mirror drains never collapse and the replica
node sees only its own branch. Between pulses each output cascode's source floats, and at turn-on its
switch draws the charge that brings it back. The down cascodes are 115 um wide on 3.2 um fingers,
and the down dump switches are wider than the output switch. With the detector's output branches
sized to match, the two sides' switching charge balances to within 9.1 ps of static phase error at
the five corners with nominal devices (failure notes on the mismatch runs at ff_hot and ss_cold, at
ss_hot, and on the static phase error at the reference pin). The up cascodes take their gate from a small branch that carries
Icp/24 of the same code through a copy of the up switch and a diode, so the gate falls as the code
raises the current and the amplifier keeps its gain up to code 15 at 1.14 V and 125 C. Its NMOS
input pair drives vpg through mirrors, so vpg can fall below the pair's tail when vcp is high.
The amplifier's Miller capacitor has a nulling resistor in series,
and a second capacitor holds the mirror gate vpg to vdd, because the up mirror runs in triode and
without them the loop had no phase margin at ss_hot. While `preset` is high, a two-stage amplifier in the pump holds vcp
at vmid through the preset gate, and it draws nothing once `preset` falls.

The ports of `towlok_analog` are the supply, `ref_in`, `outp`/`outn`, `clk_logic`, `fb`, and the
controls that the logic drives: `band[3:0]`, `icp[3:0]`, `en_bias`, `en_vco`, `pfd_en`, `div_rst`,
`clk_rst` and `preset`. The logic's ports, registers and sequences are in `doc/logic.rst`. In the
transistor loop bench the controls still come from DC sources set to the logic's start-closed
entry; the logic joins that run through d_cosim later.

## Benches

| bench | what it runs |
|---|---|
| `benches/vco.py` | the 16 bands at vctrl 0.4 and 0.8 V, each of the 32 starts from rest (three ngspice runs side by side) counted from 22 ns with its differential swing at the start and end of the count, and Kvco and the capacitance on vctrl at 0.6 V, with the bias, divide-by-2 and driver as real neighbours; `towlok/tuning.py` fails a band whose swing falls or sits below twice div2's input sensitivity, and turns the band table into range and overlap |
| `benches/pump.sp` | detector, pump, bias and divide-by-8: the reference is moved 30 ps either side of the fb edge, and the zero of the line through the fourth cycle's net pump charge at those two offsets is the static phase error, timed from fb to the replica's reference edge (`ref_late`), which leaves the reference path's mismatch out; `towlok.refpath` then refers it to the `ref` pin (`pin_zero_ps`) by adding the change of the ref pin to `ref_late` delay from its nominal value at that corner and vctrl, which `make ref-path-table` writes to `benches/pump_ref_path.csv` |
| `benches/pump_alone.sp` | the pump alone (`signoff/cp.toml`), its up and down inputs driven through output stages of the detector's form, alike on both sides, vcp held at vctrl; the zero of the net charge over fb 20 ps early and late is the pump's own static phase error |
| `benches/spur.py` | the settling run's blocks around the fitted oscillator, started in lock at code 8 and settled for 320 ns; `towlok/spur.py` takes vctrl over the last 32 reference cycles by a Hann-windowed DFT and turns its 250, 500 and 750 MHz ripple into sidebands with Kvco at the locked vctrl |
| `benches/pump_match.sp` | up against down current with each switch on alone, vcp held at vctrl, at codes 8 and 15 (the deck's `code` parameter sets icp[3:0]) |
| `benches/cp_loopgain.sp` | the pump's error-amplifier loop at codes 8 and 15 with the switches in lock and vcp held at vctrl. An ac current goes into vpg and then into rep, and `towlok/loopgain.py` forms the return ratio of the two-node loop from the four transfer impedances and prints its DC gain (at 1 Hz), phase margin and unity-gain frequency. A loop that stays below unity gain over the whole sweep prints its DC gain and a line that says why the phase margin is not measured, so row `amplifier_phase_margin` fails as not measured while `amplifier_dc_gain` reads its figure |
| `benches/cp_headroom.sp` | the pump's output mirrors and cascodes and their replica: Vds less Vdsat of each at the corner's supply and 1.14 V, codes 8 and 15 and vcp 0.4 and 0.8 V, and code 15's up current against its down current; a hand deck on the schematic (devices are renumbered in the extraction), with its table in `doc/cp_headroom.rst` |
| `benches/div8_states.sp` | div8 started from each of its 16 states; `towlok/states.py` prints the most clock cycles until fb runs at clock / 8 |
| `benches/model.py` | every block measured at the corner (`towlok/oscillator.py`, `pump.py`, `paths.py`, the filter), at most three ngspice runs side by side, then the phase-domain model (`towlok/model.py`, `doc/model.rst`) |
| `benches/loop.py` | the loop's settling run and transistor run, described below, each against the model's response to its own step |
| `benches/logic/run.py` | the logic in Icarus under cocotb, closed around the model at each corner's calibration, and the reset test |
| `benches/blocks/` | each cell's own decks, run at any corner by `benches/blocks/run` |
| `benches/standin/` | behavioural stand-ins of the cells, used only to bring the loop up (`make bringup`) |

The loop bench finds its band and control voltage from two short runs of the oscillator with its
real loads and filter, and counts a third point 50 mV beyond the preset, so that a parabola through
the three covers the settling range. A short run of the whole transistor loop, released at 40 ns,
gives the first fb edge, its rise time and duty cycle, the reference path's delay and the
free-running frequency over the 14 ns before the release. These short runs go side by side, at
most three ngspice runs at once.

The loop is then judged in two runs, as the specification allows where the whole transistor settle
passes 30 minutes a corner. `make loop-full` took 48 minutes at tt on the machine of 2026-12-21
from 06:51, and 16.8 minutes at tt on 2026-12-22 from 01:38 (open item `loop-full-in-signoff`). The settling run
has the bias, detector, pump, filter and div4 on transistors around a behavioural oscillator and
dividers (`benches/loop_model.spice`) fitted at the corner. fb comes from an integrated phase, so no
4 GHz waveform is simulated. The run takes the 200 ps step from the preset (row `initial_step`, at
least 150 ps, signed), goes on 1 us past the release, and gives the lock error (the largest offset
between the replica's reference edge and the fb edge over the last 20 reference cycles) and the
drift (row `lock_drift`, at most 2 ps, the change of the mean offset between the last 10 of those
cycles and the 10 before). The transistor run has every block on transistors and runs beside the
settling run. It starts with vcp, the filter's zero node and vctrl at the voltage where the fitted
curve crosses 4 GHz, moved to take out the free-running gap, so no current flows in the filter, and
with fb 60 ps late. It runs 33 reference cycles, and its last 20 give the count, swing, duty cycle
(of the output cycle farthest from 50 %), power and stand-in rows. Its lock is judged against the
model's response to the run's own step over the same 20 cycles (project row `transistor_model_gap`,
at most 12 ps, the model agreement's 20 % of the 60 ps step), because those cycles still hold the
step's undershoot. The run first probes fb's first edge at its own start voltages, so the step is
60 ps at every corner. The part of the step that the pump removed, against the model's
part over the same cycles, is held to 0.5 to 1.5 (row `lock_correction`). The model's response is
compared with each run's own step, and `model_agreement` takes the larger gap. The model of each run
carries two start disturbances that the bench measures at the corner: the free-running oscillator's
drift over the transistor run (its bias nodes settle for hundreds of nanoseconds after start-up) and
the pump's excess charge in its first pulses after the detector leaves reset. The gaps without them
are printed too (failure note on the transistor run's in-loop offset). The bench prints each run's
name before its figures, with their minutes and CPU seconds. `make loop-full` runs the whole 1 us
transistor loop at tt outside CI (`longruns/towlok.toml`), and bring-up uses the same whole run
with stand-ins (`bringup/towlok.toml`).

Measurement code lives in `towlok/` and is tested in `tests/`. Design documents are in `doc/`:
the review of the plan and of the first loop in `doc/design_review.rst`, the logic in
`doc/logic.rst`, the model in `doc/model.rst`, the pump trim in `doc/trim.rst`, the crossing corners
in `doc/crossings.rst`, the loop bring-up in `doc/bringup.rst`, and each design failure met on the
way in `doc/failures/`.
