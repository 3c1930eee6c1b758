"""Logic bench surroundings"""

import bisect
import json
import os

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Edge, FallingEdge, First, ReadOnly, RisingEdge, Timer

from towlok import logic_bench, model

HALF_CLOCK_PS = 8000
CLOCK_PS = 2 * HALF_CLOCK_PS
REFERENCE_PS = 4000
WINDOW_CYCLES = logic_bench.WINDOW_CYCLES
OUTPUTS = ("band", "icp", "en_bias", "en_vco", "pfd_en", "div_rst", "preset", "clk_rst", "lock", "band_fail")
RESET_OUTPUTS = {"band": 8, "icp": 8, "en_bias": 0, "en_vco": 0, "pfd_en": 0, "div_rst": 1, "preset": 1,
                 "clk_rst": 1, "lock": 0, "band_fail": 0}

CONTROL, BAND_OVERRIDE, ICP_OVERRIDE, STATUS, CODES, COUNT_LOW, COUNT_HIGH, STATE = range(8)
RESTART, NO_RELOCK, MANUAL_BAND, MANUAL_ICP, START_CLOSED = (1 << bit for bit in range(5))
LOCKED, LOCK_LOST, BAND_FAIL, REFERENCE_LOST, BAND_FAILED = (1 << bit for bit in range(5))

# Errors met by the surroundings' own tasks during the current case
errors = []


def now_ps():
    return get_sim_time("ps")


def level(signal):
    """The signal as a whole number, or None while a bit is unknown."""
    try:
        return int(signal.value)
    except ValueError:
        return None


async def until(time_ps):
    delay = round(time_ps - now_ps())
    if delay > 0:
        await Timer(delay, "ps")


class Checks:
    """Results of one case, printed as they come and appended to the results file"""

    def __init__(self, case):
        self.case = case
        self.failed = 0
        self.path = os.environ["LOGIC_BENCH_RESULTS"]

    def write(self, entry):
        with open(self.path, "a") as results:
            results.write(json.dumps(entry) + "\n")

    def __call__(self, name, passed, detail=""):
        verdict = "pass" if passed else "FAIL"
        text = f"logic {verdict} {self.case}: {name}" + (f" ({detail})" if detail else "")
        print(text, flush=True)
        self.write({"case": self.case, "check": name, "passed": bool(passed), "detail": detail})
        self.failed += not passed
        return bool(passed)

    def note(self, text):
        print(f"logic note {self.case}: {text}", flush=True)

    def end(self, error=None):
        if error is not None:
            self("the case ran to its end", False, f"stopped by {type(error).__name__}: {error}")
        self.write({"case": self.case, "end": True})


class Surroundings:
    """Reference clock, oscillator, divider and register bus around towlok_logic

    Before the close the oscillator runs at f(band, vmid). After it, towlok.model.PhaseLoop gives
    each feedback period, one reference cycle at a time, unless a case rails the loop or stops
    the reference.
    """

    def __init__(self, dut, params):
        self.dut = dut
        self.params = params
        self.oscillator = "model"
        self.free_hz = None
        self.railed_hz = None
        self.reference_on = True
        self.swallow = 0
        self.start_delay_ps = 0.0
        self.loop = None
        self.loop_codes = None
        self.last_clock_ps = 0.0
        self.bus_busy = False
        self.tasks = []
        self.clear()

    def clear(self):
        self.samples = []
        self.sample_times = []
        self.counts = []
        self.closes = []
        self.unknown = []
        self.lock_rises = []
        self.lock_falls = []
        self.divider_held = 0

    def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.fb.value = 0
        dut.clk_logic.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        for routine in (self.clock(), self.feedback(), self.monitor()):
            self.tasks.append(cocotb.start_soon(self.guarded(routine)))

    async def guarded(self, routine):
        """Run a task, and record an error in it rather than end the case."""
        try:
            await routine
        except Exception as error:
            errors.append(f"{type(error).__name__}: {error} at {now_ps() * 1e-6:.3f} us")
            self.dut.fb.value = 0

    # Reference clock

    async def clock(self):
        clk = self.dut.clk_logic
        high = False
        while True:
            await Timer(HALF_CLOCK_PS, "ps")
            if self.reference_on and level(self.dut.clk_rst) == 0:
                high = not high
            elif not self.reference_on:
                continue
            else:
                high = False
            clk.value = int(high)
            if high:
                self.last_clock_ps = now_ps()

    # Oscillator and divider

    def divider_running(self):
        # An unknown band or code stops the oscillator too; the monitor reports the unknown output
        return (self.oscillator != "dead" and level(self.dut.en_vco) == 1
                and level(self.dut.div_rst) == 0 and level(self.dut.band) is not None
                and level(self.dut.icp) is not None)

    def closed(self):
        return level(self.dut.pfd_en) == 1 and level(self.dut.preset) == 0

    def band_frequency(self, vctrl=logic_bench.VMID):
        band = level(self.dut.band)
        if band is None:
            raise ValueError("band is unknown while the oscillator runs")
        return logic_bench.frequency(self.params, band, vctrl)

    def first_period_ps(self):
        if self.oscillator == "free":
            return 16e12 / self.free_hz
        vctrl = self.loop.vctrl if self.loop is not None and self.closed() else logic_bench.VMID
        return 16e12 / self.band_frequency(vctrl)

    def period_ps(self, edge_ps):
        if self.oscillator == "free":
            return 16e12 / self.free_hz
        if not self.closed():
            self.loop = None
            return 16e12 / self.band_frequency()
        if self.railed_hz is not None:
            return 16e12 / self.railed_hz
        if not self.reference_on:
            # With no reference edge the detector's down output stays on and vctrl climbs, so the
            # oscillator is taken to the slowest point of its band's table
            highest = self.params["oscillator"][level(self.dut.band)]["vctrl"][-1]
            return 16e12 / self.band_frequency(highest)
        codes = (level(self.dut.band), level(self.dut.icp))
        if None in codes:
            raise ValueError("band or icp is unknown while the loop is closed")
        if self.loop is None or codes != self.loop_codes:
            # Take the phase against the nearest reference edge, which falls on a clk_logic edge
            offset = (edge_ps - self.last_clock_ps + REFERENCE_PS / 2) % REFERENCE_PS - REFERENCE_PS / 2
            vctrl = self.loop.vctrl if self.loop is not None else logic_bench.VMID
            self.loop = model.PhaseLoop(self.params, codes[0], codes[1], vctrl, phase_s=offset * 1e-12)
            self.loop_codes = codes
        return self.loop.cycle() * 1e12

    async def feedback(self):
        dut = self.dut
        while True:
            if not self.divider_running():
                dut.fb.value = 0
                self.loop = None
                await First(Edge(dut.en_vco), Edge(dut.div_rst), Timer(100, "ns"))
                continue

            # div8 gives its first rising edge one period after its reset is released, or later by
            # the delay that a case sets to move the phase of the counts
            edge = now_ps() + self.first_period_ps() + self.start_delay_ps
            while True:
                await until(edge)
                if not self.divider_running():
                    break
                if self.swallow > 0:
                    self.swallow -= 1
                else:
                    dut.fb.value = 1
                period = self.period_ps(edge)
                await until(edge + period / 2)
                dut.fb.value = 0
                edge += period
            dut.fb.value = 0
            self.loop = None

    # Monitor of the outputs and of the last count

    async def monitor(self):
        dut = self.dut
        previous = None
        count = None
        while True:
            if not await self.edge():
                continue
            await ReadOnly()
            time = now_ps()
            sample = {name: level(getattr(dut, name)) for name in OUTPUTS}
            if level(dut.rst_n) == 1:
                for name, value in sample.items():
                    if value is None:
                        self.unknown.append((time, name))
            self.samples.append(sample)
            self.sample_times.append(time)
            if previous is not None:
                self.watch_edges(time, previous, sample)
            previous = sample

            await Timer(4, "ns")
            if self.bus_busy:
                continue
            low = await self.peek(COUNT_LOW)
            high = await self.peek(COUNT_HIGH)
            value = None if low is None or high is None else (high & 3) << 8 | low
            if value != count:
                middle = self.at(now_ps() - logic_bench.WINDOW_S * 0.5e12)
                self.counts.append((now_ps(), value, middle))
                count = value

    def watch_edges(self, time, previous, sample):
        if previous["lock"] != 1 and sample["lock"] == 1:
            self.lock_rises.append(time)
        if previous["lock"] == 1 and sample["lock"] != 1:
            self.lock_falls.append(time)
        if previous["preset"] == 1 and sample["preset"] == 0:
            together = (previous["pfd_en"] == 0 and sample["pfd_en"] == 1
                        and previous["div_rst"] == 1 and sample["div_rst"] == 0)
            self.closes.append((time, together, self.divider_held))
        if sample["div_rst"] == 1 and sample["en_vco"] == 1:
            self.divider_held += 1
        else:
            self.divider_held = 0

    def at(self, time_ps):
        """The sampled outputs at a time (the last clk_logic edge at or before it)."""
        index = bisect.bisect_right(self.sample_times, time_ps) - 1
        return self.samples[index] if index >= 0 else None

    # Clock edges, each bounded so that a dead clk_logic can't hang the case

    async def edge(self, trigger=RisingEdge):
        """The next edge of clk_logic; False when none comes within four periods."""
        fired = await First(trigger(self.dut.clk_logic), Timer(4 * CLOCK_PS, "ps"))
        return not isinstance(fired, Timer)

    # Register bus

    async def peek(self, address):
        """A combinational read, which needs no clock edge."""
        self.dut.reg_addr.value = address
        await Timer(1, "ns")
        return level(self.dut.reg_rdata)

    async def read(self, address):
        self.bus_busy = True
        if not await self.edge(FallingEdge):
            raise RuntimeError(f"no clk_logic edge to read register {address}")
        value = await self.peek(address)
        self.bus_busy = False
        return value

    async def write(self, address, data):
        dut = self.dut
        self.bus_busy = True
        if not await self.edge(FallingEdge):
            raise RuntimeError(f"no clk_logic edge to write register {address}")
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        taken = await self.edge()
        write_ps = now_ps()
        await self.edge(FallingEdge)
        dut.reg_we.value = 0
        self.bus_busy = False
        if not taken:
            raise RuntimeError(f"no clk_logic edge took the write of register {address}")
        return write_ps

    # Reset and waits

    async def reset(self, hold_ns=100):
        self.dut.rst_n.value = 0
        self.dut.reg_we.value = 0
        await Timer(hold_ns, "ns")

    async def release(self):
        self.clear()
        self.dut.rst_n.value = 1
        await Timer(1, "ns")
        return now_ps()

    async def wait_for(self, condition, cycles):
        """Wait up to a number of clk_logic cycles for condition(sample); the time it held, or None."""
        for _ in range(int(cycles)):
            await self.edge()
            await ReadOnly()
            sample = {name: level(getattr(self.dut, name)) for name in OUTPUTS}
            if condition(sample):
                time = now_ps()
                await Timer(1, "ns")
                return time
        await Timer(1, "ns")
        return None

    async def cycles(self, count):
        for _ in range(int(count)):
            await self.edge()
        await Timer(1, "ns")

    def outputs(self):
        return {name: level(getattr(self.dut, name)) for name in OUTPUTS}
