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

RESULTS_TABLE

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice (45 or later), xschem, Python 3.11 or later,
and `signoff`, the sign-off command installed on this machine: the project needs it, and only its
verdict SIGNOFF PASS is signed off. The first `make` builds a Python environment in `.venv` with
NumPy, SciPy, Matplotlib and pytest.

| command | what it does |
|---|---|
| `make` | netlists the cells, runs the whole transistor loop at tt, and writes its plots and results table |
| `make check` | netlists the cells and runs the tests of the measurement and loop code |
| `signoff run signoff/towlok.toml` | runs every bench at every corner and judges each row of the specification |
| `signoff sim signoff/towlok.toml BENCH --corner tt` | runs one bench at one corner while you design |

CI (`.ci/run`) does all of this from a clean clone and prints the open items of `signoff/pending`.

## Design

Each leaf cell is an xschem schematic in `xschem/`, netlisted into `build/netlist/`. The top level
`spice/towlok_analog.spice` wires them, with the coil model `spice/coil.spice` outside every cell.

| cell | function |
|---|---|
| bias | beta multiplier with start-up, 1/R currents for the pump and driver, vmid and the varactor bias vvar |
| pfd | TSPC phase-frequency detector with a reset delay, and a replica of the fb path's output stage in the reference path |
| cp | charge pump whose error amplifier holds an always-on replica branch at vcp, with cascode mirrors and a 4-bit current code |
| lf | third-order passive filter of rppd and cap_cmim |
| vco | NMOS-PMOS cross-coupled LC oscillator, PMOS tail, 4-bit cmim bank, MOS varactor coupled through cmim |
| div2 | CML divide-by-2 with a CML-to-CMOS converter |
| div8 | TSPC divide-by-8 to 250 MHz, with reset |
| div4 | TSPC divide-by-4 of the reference, clocking the logic at 62.5 MHz |
| drv | CML pre-driver and output stage with rppd loads, tail from the 1/R current |

The ports of `towlok_analog` are the supply, `ref_in`, `outp`/`outn`, `clk_logic`, `fb`, and the
controls that the logic will drive: `band[3:0]`, `icp[3:0]`, `en_bias`, `en_vco`, `pfd_en`,
`div_rst`, `clk_rst` and `preset`.

The benches are in `benches/`: `vco.sp` (tuning curves), `pump.sp` (static phase error of detector,
pump and bias), and `loop.py` (the whole transistor loop). Measurement code lives in `towlok/` and is
tested in `tests/`. Design documents are in `doc/`, the review of the plan in
`doc/design_review.rst`, and each design failure met on the way in `doc/failures/`.
