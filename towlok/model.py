"""Phase-domain model of the loop"""

import math
from pathlib import Path

import numpy as np
from scipy.linalg import expm

from towlok import loop, trim

ROOT = Path(__file__).resolve().parent.parent
DIVIDE = loop.DIVIDE
REFERENCE_PERIOD = 1.0 / loop.REFERENCE_HZ
TARGET_HZ = DIVIDE * loop.REFERENCE_HZ
BOLTZMANN = 1.380649e-23
FILTER_KEYS = ("r1", "c1", "c2", "r3", "c3", "c_vctrl")
PRESET_V = 0.6
PUMP_CODES = range(16)


class ModelError(ValueError):
    pass


def required(params, *keys):
    """The values of the keys; a missing or non-numeric one raises."""
    values = []
    for key in keys:
        if key not in params:
            raise KeyError(f"model parameter {key!r} is missing")
        value = params[key]
        if isinstance(value, (int, float)) and not isinstance(value, bool):
            if not math.isfinite(value):
                raise ModelError(f"model parameter {key!r} is {value}")
        values.append(value)
    return values


def positive(params, *keys):
    values = required(params, *keys)
    for key, value in zip(keys, values):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise ModelError(f"model parameter {key!r} must be a positive number, not {value!r}")
    return [float(value) for value in values]


# Oscillator curves

def oscillator_curve(params, band, least=2):
    """Control voltages and frequencies of one band, checked."""
    (table,) = required(params, "oscillator")
    curve = table.get(band, table.get(str(band))) if isinstance(table, dict) else None
    if curve is None:
        raise KeyError(f"the oscillator table has no band {band}")
    vctrl = np.asarray(curve["vctrl"], dtype=float)
    frequency = np.asarray(curve["freq_hz"], dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != frequency.shape or len(vctrl) < least:
        raise ModelError(f"band {band} needs at least {least} (vctrl, freq_hz) points of equal count")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))) or np.any(frequency <= 0):
        raise ModelError(f"band {band} holds a non-finite or non-positive value")
    if np.any(np.diff(vctrl) <= 0):
        raise ModelError(f"band {band}: vctrl must rise strictly")
    return vctrl, frequency


def preset_frequency(params, band):
    """f(band) at the preset vctrl, from a curve or from a single point taken at the preset."""
    grid, frequency = oscillator_curve(params, band, least=1)
    if len(grid) == 1:
        if abs(grid[0] - PRESET_V) > 1e-3:
            raise ModelError(f"band {band} has one point, at {grid[0]} V rather than the preset {PRESET_V} V")
        return float(frequency[0])
    return float(frequency_at((grid, frequency), PRESET_V))


def frequency_at(curve, vctrl):
    """f(vctrl) by linear interpolation, extended along the end segments."""
    grid, frequency = curve
    value = np.interp(vctrl, grid, frequency)
    below = (frequency[1] - frequency[0]) / (grid[1] - grid[0])
    above = (frequency[-1] - frequency[-2]) / (grid[-1] - grid[-2])
    value = np.where(vctrl < grid[0], frequency[0] + below * (vctrl - grid[0]), value)
    return np.where(vctrl > grid[-1], frequency[-1] + above * (vctrl - grid[-1]), value)


def lock_vctrl(params, band, target_hz=TARGET_HZ):
    """The control voltage at which the band runs at the target, inside its measured grid."""
    grid, frequency = oscillator_curve(params, band)
    difference = frequency - target_hz
    sign_change = np.nonzero(np.sign(difference[:-1]) != np.sign(difference[1:]))[0]
    if len(sign_change) == 0:
        raise ModelError(f"band {band} does not reach {target_hz / 1e9:.4f} GHz within "
                         f"vctrl {grid[0]:.3f} to {grid[-1]:.3f} V")
    i = sign_change[0]
    return float(grid[i] + (target_hz - frequency[i]) * (grid[i + 1] - grid[i]) / (frequency[i + 1] - frequency[i]))


def kvco_at(params, band, vctrl):
    """Slope of the band's curve at vctrl (Hz/V, signed), from the segment that holds it."""
    grid, frequency = oscillator_curve(params, band)
    i = int(np.clip(np.searchsorted(grid, vctrl) - 1, 0, len(grid) - 2))
    return float((frequency[i + 1] - frequency[i]) / (grid[i + 1] - grid[i]))


# Pump current

def pump_current(params, code):
    """Icp of a code; a code between two measured ones is interpolated linearly."""
    (table,) = required(params, "icp_a")
    measured = {int(key): float(value) for key, value in table.items()}
    if not measured:
        raise ModelError("icp_a holds no code")
    if any(not math.isfinite(value) or value <= 0 for value in measured.values()):
        raise ModelError("icp_a holds a non-positive or non-finite current")
    if code in measured:
        return measured[code]
    lower = [c for c in measured if c < code]
    upper = [c for c in measured if c > code]
    if not lower or not upper:
        raise KeyError(f"icp_a has no code {code} and no measured codes on both sides of it")
    a, b = max(lower), min(upper)
    return measured[a] + (measured[b] - measured[a]) * (code - a) / (b - a)


# Loop filter

def filter_values(params):
    return dict(zip(FILTER_KEYS, positive(params, *FILTER_KEYS)))


def filter_matrices(params):
    """State matrix of (v_zero, v_cp, v_ctrl) and the state step for one coulomb into vcp."""
    values = filter_values(params)
    r1, c1, c2, r3 = values["r1"], values["c1"], values["c2"], values["r3"]
    c3 = values["c3"] + values["c_vctrl"]
    state = np.array([
        [-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
        [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2)],
        [0.0, 1 / (r3 * c3), -1 / (r3 * c3)],
    ])
    charge = np.array([0.0, 1 / c2, 0.0])
    return state, charge


def loop_values(params, icp, kvco_hz_per_v):
    """Keyword arguments of towlok.loop for the measured filter, Icp and |Kvco|."""
    values = filter_values(params)
    return dict(icp=icp, kvco_hz_per_v=abs(kvco_hz_per_v), r1=values["r1"], c1=values["c1"],
                c2=values["c2"], r3=values["r3"], c3=values["c3"] + values["c_vctrl"])


# Time-domain loop

class PhaseLoop:
    """The closed loop, one reference cycle a step.

    The detector samples the phase offset (fb minus reference) at each reference edge. Its up
    output drives the pump's down source, so a late fb removes Icp times the offset from vcp,
    and with a negative Kvco the oscillator speeds up. The filter then relaxes exactly over the
    cycle, and the oscillator runs at f(band, vctrl) averaged over it.
    """

    def __init__(self, params, band, code, vctrl, phase_s=0.0, reference_period=REFERENCE_PERIOD):
        self.curve = oscillator_curve(params, band)
        self.current = pump_current(params, code)
        self.period = float(reference_period)
        self.divide = DIVIDE
        self.supply = float(params["vdd"]) if "vdd" in params else None
        state, self.charge = filter_matrices(params)

        # Propagate over one period, and integrate the state over it
        augmented = np.zeros((6, 6))
        augmented[:3, :3] = state
        augmented[:3, 3:] = np.eye(3)
        step = expm(augmented * self.period)
        self.transition = step[:3, :3]
        self.mean = step[:3, 3:] / self.period

        self.state = np.full(3, float(vctrl))
        self.phase_s = float(phase_s)
        self.cycles = 0

    @property
    def vctrl(self):
        return float(self.state[2])

    @property
    def vcp(self):
        return float(self.state[1])

    def frequency(self, vctrl):
        if self.supply is not None:
            vctrl = min(max(vctrl, 0.0), self.supply)
        return float(frequency_at(self.curve, vctrl))

    def cycle(self):
        """Advance one reference cycle; return the feedback period over it (s)."""
        # Pump charge, saturating once the offset passes a whole cycle
        error = min(max(self.phase_s, -self.period), self.period)
        self.state = self.state - self.current * error * self.charge
        if self.supply is not None:
            self.state[1] = min(max(self.state[1], 0.0), self.supply)

        # Oscillator cycles over the period, then the time left to the sixteenth
        average = self.mean @ self.state
        self.state = self.transition @ self.state
        counted = self.frequency(average[2]) * self.period
        fb_period = self.period + (self.divide - counted) / self.frequency(self.state[2])
        self.phase_s += fb_period - self.period
        self.cycles += 1
        return fb_period


def step_response(params, band, code, vctrl, step_s, cycles):
    """Phase offsets (s) at each reference edge after a phase step, the first being the step."""
    phase_loop = PhaseLoop(params, band, code, vctrl, phase_s=step_s)
    offsets = np.empty(int(cycles))
    for i in range(int(cycles)):
        offsets[i] = phase_loop.phase_s
        phase_loop.cycle()
    return offsets


# Band search, trim, close and lock, replayed from the logic's own rules

LOGIC_NAMES = ("LOGIC_PERIOD_PS", "WINDOW_CYCLES", "TARGET_COUNT", "STARTUP_CYCLES", "SETTLE_CYCLES",
               "DIVIDER_HOLD_CYCLES", "RESET_BAND", "BAND_MISS_COUNTS", "BAND_SPREAD_COUNTS",
               "RESIDUAL_MIN", "RESIDUAL_MAX", "LOCK_WINDOWS", "LOCK_LIMIT", "LOSS_LIMIT", "SAMPLE_DELAY",
               "RELOCK_HOLD_CYCLES", "HELD_BAND_COUNTS")
CLOSE_PHASES = (-3.5e-9, -2.5e-9, -1.5e-9, -0.5e-9, 0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9)
TRACK_WINDOWS = 16
HOLD_WINDOWS = 2


def edge_time(edge, period):
    """Time of a clk_logic edge from the rise of rst_n, edge 0 taken a whole period after it."""
    return (edge + 1) * period


def logic_constants(logic):
    missing = [name for name in LOGIC_NAMES if name not in logic]
    if missing:
        raise KeyError(f"the logic's constants lack {', '.join(missing)}")
    constants = {name: logic[name] for name in LOGIC_NAMES}
    for name, value in constants.items():
        if isinstance(value, bool) or not isinstance(value, int):
            raise ModelError(f"logic constant {name} is not an integer: {value!r}")
    return constants


class OpenCounter:
    """fb edges of the preset loop while the search runs: frequency steps with the band register."""

    def __init__(self, params, logic_period):
        self.params = params
        self.logic_period = logic_period
        self.segments = []

    def run(self, edge, band):
        frequency = preset_frequency(self.params, band)
        self.segments.append((edge * self.logic_period, frequency))

    def edges(self, time):
        """fb edges counted up to time, the divider starting at phase zero."""
        phase = 0.0
        for i, (start, frequency) in enumerate(self.segments):
            stop = self.segments[i + 1][0] if i + 1 < len(self.segments) else math.inf
            if time <= start:
                break
            phase += frequency / DIVIDE * (min(time, stop) - start)
        return math.floor(phase + 1e-9)


def code_inside(code):
    """True for a pump code short of both ends of its range, where the trim has not run out."""
    return PUMP_CODES[0] < code < PUMP_CODES[-1]


def band_search(params, constants, held=None, codes=None):
    """The sequencer's search on the band table at the preset; returns the chosen band and the edge it ends on.

    With held, the search is a relock's. It waits RELOCK_HOLD_CYCLES instead of the start-up wait,
    tries the held band alone and keeps it within HELD_BAND_COUNTS where the trim table (codes) gives
    it a code inside the pump's range, and else searches as after reset.
    """
    period = constants["LOGIC_PERIOD_PS"] * 1e-12
    window, target, lag = constants["WINDOW_CYCLES"], constants["TARGET_COUNT"], constants["SAMPLE_DELAY"]
    counter = OpenCounter(params, period)
    trials = []

    def trial_count(edge, trial):
        """Set a trial band at edge; its window's count and the edge that the window ends on."""
        counter.run(edge, trial)
        start = edge + constants["SETTLE_CYCLES"]
        end = start + window
        count = counter.edges((end - lag) * period) - counter.edges((start - lag) * period)
        trials.append({"band": trial, "count": count})
        if count == 0:
            raise ModelError(f"band search: no fb edge in band {trial}")
        return count, end

    # Reset release takes two edges, the start-up wait or the relock's wait follows
    edge = 2 + constants["STARTUP_CYCLES" if held is None else "RELOCK_HOLD_CYCLES"]
    if held is not None:
        if codes is None:
            raise ModelError("a relock's search needs the trim table")
        count, edge = trial_count(edge, held)
        if abs(count - target) <= constants["HELD_BAND_COUNTS"]:
            if code_inside(trim_code(codes, constants, held, count - target)):
                return {"band": held, "residual": count - target, "trials": trials, "edge": edge}

            # Refused at the trim step, one edge before the search starts
            edge += 1

    trial, bit = constants["RESET_BAND"], 3
    best, first_count, band0_measured, number = None, None, False, 0
    while True:
        count, edge = trial_count(edge, trial)
        residual = count - target
        number += 1
        if trial == 0:
            band0_measured = True
        if first_count is None:
            first_count = count
        take = best is None or abs(residual) < abs(best[1])
        if take:
            best = (trial, residual)
        cleared = trial & ~(1 << bit)
        result = cleared if count > target else trial

        if number == 2:
            spread = count - first_count if trial & 8 else first_count - count
            if spread < constants["BAND_SPREAD_COUNTS"]:
                raise ModelError(f"band search: counts moved by {spread} between the first two trials")
        if bit != 0:
            bit -= 1
            trial = result | (1 << bit)
        elif result == 0 and trial != 0 and not band0_measured:
            trial = 0
        elif abs(best[1]) > constants["BAND_MISS_COUNTS"]:
            raise ModelError(f"band search fails: band {best[0]} misses {target} by {best[1]} counts")
        else:
            return {"band": best[0], "residual": best[1], "trials": trials, "edge": edge}


def trim_code(codes, constants, band, residual):
    clamped = min(max(residual, constants["RESIDUAL_MIN"]), constants["RESIDUAL_MAX"])
    return codes[band][clamped - constants["RESIDUAL_MIN"]]


class LockRule:
    """The logic's lock and loss rules on the summed window residuals.

    Lock is declared at the end of a group of LOCK_WINDOWS windows whose running sums all stayed
    within LOCK_LIMIT; the sum is cleared after a failed group. Once locked, a sum beyond LOSS_LIMIT
    is a loss, which clears the sum and starts a new group.
    """

    def __init__(self, constants):
        self.constants = constants
        self.lock_sum, self.group, self.group_ok, self.locked, self.after = 0, 0, True, False, 0

    def update(self, residual):
        """Add one window's residual; return "locked", "lost" or None."""
        constants = self.constants
        self.after = after = self.lock_sum + residual
        if self.locked:
            if abs(after) > constants["LOSS_LIMIT"]:
                self.lock_sum, self.group, self.group_ok, self.locked = 0, 0, True, False
                return "lost"
            self.lock_sum = after
            return None
        if self.group == constants["LOCK_WINDOWS"] - 1:
            self.group = 0
            locked = self.group_ok and abs(after) <= constants["LOCK_LIMIT"]
            self.lock_sum = after if locked else 0
            self.group_ok = True
            if locked:
                self.locked = True
                return "locked"
            return None
        self.group += 1
        self.group_ok = self.group_ok and abs(after) <= constants["LOCK_LIMIT"]
        self.lock_sum = after
        return None


def track(params, constants, band, code, close_edge, phase_s):
    """Settle with PhaseLoop from the preset, and apply the lock rule to the summed window counts."""
    period = constants["LOGIC_PERIOD_PS"] * 1e-12
    window, target = constants["WINDOW_CYCLES"], constants["TARGET_COUNT"]
    phase_loop = PhaseLoop(params, band, code, PRESET_V, phase_s=phase_s)

    # Reference edges from the release on; fb edges trail them by the loop's phase
    release = close_edge * period
    first_reference = release + max(0.0, -phase_s)
    feedback = []

    def edges_before(time):
        while first_reference + len(feedback) * REFERENCE_PERIOD < time + 2 * REFERENCE_PERIOD:
            feedback.append(first_reference + len(feedback) * REFERENCE_PERIOD + phase_loop.phase_s)
            phase_loop.cycle()
        return int(np.count_nonzero(np.asarray(feedback) <= time))

    rule, locked_at, counts = LockRule(constants), None, []
    start_sample = 0
    # The first window is longer by the sampling lag, as the divider starts at close
    lag = constants["SAMPLE_DELAY"]
    for number in range(1, TRACK_WINDOWS + 1):
        edge = close_edge + lag + number * window
        sample = edges_before((edge - lag) * period)
        residual = sample - start_sample - target
        start_sample = sample
        counts.append(residual + target)
        was_locked = rule.locked
        event = rule.update(residual)
        if event == "lost":
            raise ModelError(f"lock lost in window {number} (sum {rule.after}) after lock at {locked_at * 1e6:.3f} us")
        if was_locked and number >= locked_window + HOLD_WINDOWS:
            break
        if event == "locked":
            locked_at, locked_window = edge_time(edge, period), number
    if locked_at is None:
        raise ModelError(f"no lock within {TRACK_WINDOWS} windows after close (counts {counts})")
    return {"lock_s": locked_at, "counts": counts, "vctrl": phase_loop.vctrl}


def lock_time(params, logic, codes):
    """Cold start to lock (s): the sequencer's wait, search, trim and close, then the worst settle."""
    constants = logic_constants(logic)
    period = constants["LOGIC_PERIOD_PS"] * 1e-12
    (startup,) = positive(params, "startup_s")
    wait = constants["STARTUP_CYCLES"] * period
    if startup > wait:
        raise ModelError(f"start-up takes {startup * 1e6:.3f} us, longer than the logic's wait of {wait * 1e6:.3f} us")

    search = band_search(params, constants)
    code = trim_code(codes, constants, search["band"], search["residual"])
    close_edge = search["edge"] + 1 + constants["DIVIDER_HOLD_CYCLES"]
    settles = {phase: track(params, constants, search["band"], code, close_edge, phase) for phase in CLOSE_PHASES}
    worst = max(settles, key=lambda phase: settles[phase]["lock_s"])
    return {"lock_s": settles[worst]["lock_s"], "worst_close_phase_s": worst, "band": search["band"],
            "residual": search["residual"], "code": code, "search_s": edge_time(search["edge"], period),
            "close_s": edge_time(close_edge, period), "trials": search["trials"], "counts": settles[worst]["counts"],
            "startup_s": startup, "startup_wait_s": wait}


# Noise and ripple through the loop

INTEGRATION_HZ = (10e3, 100e6)
RIPPLE_HZ = 10e6
RIPPLE_VPP = 20e-3


def frequency_grid(points=4001):
    return np.logspace(math.log10(INTEGRATION_HZ[0]), math.log10(INTEGRATION_HZ[1]), points)


def filter_to_vctrl(frequency, params):
    """vctrl per unit source: pump current into vcp (V/A), and the series noise voltages of R1 and R3 (V/V)."""
    values = filter_values(params)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    g1, g3 = 1 / values["r1"], 1 / values["r3"]
    c3 = values["c3"] + values["c_vctrl"]
    admittance = np.zeros((len(s), 3, 3), dtype=complex)
    admittance[:, 0, 0] = s * values["c1"] + g1
    admittance[:, 0, 1] = admittance[:, 1, 0] = -g1
    admittance[:, 1, 1] = g1 + g3 + s * values["c2"]
    admittance[:, 1, 2] = admittance[:, 2, 1] = -g3
    admittance[:, 2, 2] = g3 + s * c3
    sources = {"pump": [0, 1, 0], "r1": [g1, -g1, 0], "r3": [0, g3, -g3]}
    return {name: np.linalg.solve(admittance, np.broadcast_to(np.array(current, dtype=complex), (len(s), 3))[..., None])[:, 2, 0]
            for name, current in sources.items()}


def noise_table(params, key, value_key):
    (table,) = required(params, key)
    try:
        frequency = np.asarray(table["offset_hz" if key == "vco_pn" else "freq_hz"], dtype=float)
        value = np.asarray(table[value_key], dtype=float)
    except (KeyError, TypeError):
        raise KeyError(f"model parameter {key!r} lacks its frequency or {value_key} list") from None
    if frequency.ndim != 1 or frequency.shape != value.shape or len(frequency) < 2:
        raise ModelError(f"{key} needs two or more points of equal count")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(value))) or np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{key}: frequencies must be finite and rise strictly")
    if frequency[0] > INTEGRATION_HZ[0] * 1.0001 or frequency[-1] < INTEGRATION_HZ[1] * 0.9999:
        raise ModelError(f"{key} spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, short of 10 kHz to 100 MHz")
    return frequency, value


def log_interpolate(frequency, table_frequency, table_value):
    return np.interp(np.log10(frequency), np.log10(table_frequency), table_value)


def integrated_ps(frequency, phase_psd, carrier_hz=TARGET_HZ):
    """rms jitter (ps) of a one-sided output phase PSD (rad^2/Hz) over the grid."""
    return math.sqrt(np.trapezoid(phase_psd, frequency)) / (2 * np.pi * carrier_hz) * 1e12


def phase_psd(dbc_hz):
    """One-sided phase PSD (rad^2/Hz) of a single-sideband level L(f)."""
    return 2 * 10 ** (np.asarray(dbc_hz, dtype=float) / 10)


def edge_psd(jitter_s, rate_hz):
    """One-sided PSD (s^2/Hz) of white timing jitter of jitter_s rms on each edge at rate_hz."""
    return 2 * jitter_s ** 2 / rate_hz


def ssb_dbc(phase_psd):
    return 10 * np.log10(np.maximum(phase_psd, 1e-300) / 2)


def transfers(frequency, loop_arguments):
    gain = loop.open_loop(frequency, **loop_arguments)
    return gain / (1 + gain), 1 / (1 + gain)


def output_noise(params, icp, kvco, frequency=None):
    """Output phase PSD (rad^2/Hz, one-sided) of each source, each with its transfer."""
    frequency = frequency_grid() if frequency is None else np.asarray(frequency, dtype=float)
    arguments = loop_values(params, icp, kvco)
    closed, error = transfers(frequency, arguments)
    carrier = 2 * np.pi * TARGET_HZ
    to_phase = 2 * np.pi * abs(kvco) / (2j * np.pi * frequency)
    filter_paths = filter_to_vctrl(frequency, params)
    (temperature_c,) = required(params, "temperature_c")
    (pump_on,) = positive(params, "pump_on_s")
    kelvin = float(temperature_c) + 273.15
    reference_jitter, fb_jitter, driver_jitter = (
        float(value) for value in required(params, "ref_path_jitter_s", "fb_path_jitter_s", "drv_jitter_s"))
    if min(reference_jitter, fb_jitter, driver_jitter) < 0:
        raise ModelError("a path jitter is negative")

    # Oscillator, high-passed by the loop
    offset, dbc = noise_table(params, "vco_pn", "dbc_hz")
    parts = {"vco": phase_psd(log_interpolate(frequency, offset, dbc)) * np.abs(error) ** 2}

    # Pump current while both sources conduct, and the filter resistors
    pump_frequency, pump_psd = noise_table(params, "pump_noise_a2_hz", "psd")
    if np.any(pump_psd < 0):
        raise ModelError("pump_noise_a2_hz holds a negative density")
    pump = 10 ** log_interpolate(frequency, pump_frequency, np.log10(np.maximum(pump_psd, 1e-300)))
    pump = pump * pump_on / REFERENCE_PERIOD
    forward = np.abs(to_phase * error) ** 2
    parts["pump"] = pump * np.abs(filter_paths["pump"]) ** 2 * forward
    parts["r1"] = 4 * BOLTZMANN * kelvin * params["r1"] * np.abs(filter_paths["r1"]) ** 2 * forward
    parts["r3"] = 4 * BOLTZMANN * kelvin * params["r3"] * np.abs(filter_paths["r3"]) ** 2 * forward

    # Reference and fb path edges, low-passed and scaled from reference to output phase
    parts["ref_path"] = edge_psd(reference_jitter, loop.REFERENCE_HZ) * carrier ** 2 * np.abs(closed) ** 2
    parts["fb_path"] = edge_psd(fb_jitter, loop.REFERENCE_HZ) * carrier ** 2 * np.abs(closed) ** 2

    # Driver edges, straight to the output
    parts["driver"] = np.full_like(frequency, edge_psd(driver_jitter, TARGET_HZ) * carrier ** 2)
    return frequency, parts


def signed_part(ripple, key, magnitude_key):
    """A ripple sensitivity's [in phase, quadrature] pair as a complex number, checked against its magnitude."""
    (pair,) = required(ripple, key)
    try:
        value = complex(float(pair[0]), float(pair[1]))
    except (TypeError, ValueError, IndexError):
        raise ModelError(f"ripple parameter {key!r} must be [in phase, quadrature], not {pair!r}") from None
    if len(pair) != 2 or not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise ModelError(f"ripple parameter {key!r} must be two finite numbers, not {pair!r}")
    (magnitude,) = required(ripple, magnitude_key)
    if not math.isclose(abs(value), abs(float(magnitude)), rel_tol=1e-6, abs_tol=1e-30):
        raise ModelError(f"{key} has a magnitude of {abs(value):.6g}, where {magnitude_key} reads {magnitude}")
    return value


def supply_jitter(params, icp, kvco):
    """Peak-to-peak output jitter (ps) of each block for 20 mV pp of 10 MHz ripple on the rail, and their sum.

    Every part is a complex output edge shift per volt of ripple against the ripple itself
    (towlok.ripple.ripple_phasor): the rail is v sin(wt), a part a + jb moves the output's edges by
    v (a sin(wt) + b cos(wt)), and a shift above zero is an edge later than without ripple. The loop
    is linear at 20 mV, so the single tone's jitter is twice the amplitude of the parts' complex
    sum, which is RIPPLE_VPP times its magnitude. Each part's own peak to peak is kept beside it;
    their plain sum is the worst phase alignment (aligned_pp).
    """
    (ripple,) = required(params, "ripple")
    names = ("fb_delay_s_per_v", "ref_delay_s_per_v", "drv_delay_s_per_v")
    values = dict(zip(names, (float(value) for value in required(ripple, *names))))
    if not all(math.isfinite(value) for value in values.values()):
        raise ModelError("a ripple sensitivity is not finite")
    pushing = signed_part(ripple, "vco_iq_hz_per_v", "vco_hz_per_v")
    offset = signed_part(ripple, "pump_offset_iq_s_per_v", "pump_offset_s_per_v")
    closed, error = transfers(np.array([RIPPLE_HZ]), loop_values(params, icp, kvco))
    closed, error = complex(closed[0]), complex(error[0])
    omega = 2 * np.pi * RIPPLE_HZ

    # Pushing raises the frequency by pushing Hz a volt, whose phase in cycles is its integral, pushing / (j w).
    # A phase ahead brings the edges earlier, so the open-loop edge shift is -pushing / (j w f0), and the
    # loop's error transfer passes it to the output.
    # The detector compares the reference at its flops with fb at its flops. Each input's delay
    # passes the closed-loop transfer: a later reference makes the loop pull fb and the output later,
    # a later fb makes it pull them earlier. The pump's offset is positive for charge into vcp with fb
    # on time, as fb early gives (towlok.ripple.pump_offset); the loop settles where fb's lateness
    # takes that charge back off, so the output follows the offset later through the closed-loop
    # transfer too. The driver's delay goes straight to the output.
    shifts = {
        "vco": -pushing / (1j * omega * TARGET_HZ) * error,
        "pump": offset * closed,
        "paths": (values["ref_delay_s_per_v"] - values["fb_delay_s_per_v"]) * closed,
        "driver": complex(values["drv_delay_s_per_v"]),
    }
    total = sum(shifts.values())
    parts = {name: RIPPLE_VPP * abs(value) * 1e12 for name, value in shifts.items()}
    return parts, {"closed": abs(closed), "error": abs(error), "pp": RIPPLE_VPP * abs(total) * 1e12,
                   "aligned_pp": sum(parts.values()), "phase_deg": math.degrees(math.atan2(total.imag, total.real)),
                   "shifts": {name: [RIPPLE_VPP / 2 * value.real * 1e12, RIPPLE_VPP / 2 * value.imag * 1e12]
                              for name, value in {**shifts, "total": total}.items()}}


# Row figures

def sampled_transfer(params, icp, kvco, frequency):
    """Jitter transfer of the impulse-sampled loop that PhaseLoop steps, from its own matrices."""
    state, charge = filter_matrices(params)
    augmented = np.zeros((6, 6))
    augmented[:3, :3] = state
    augmented[:3, 3:] = np.eye(3)
    step = expm(augmented * REFERENCE_PERIOD)
    transition, integral = step[:3, :3], step[:3, 3:]
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) * REFERENCE_PERIOD)
    scale = REFERENCE_PERIOD * abs(kvco) * icp / DIVIDE
    gain = np.array([scale * (integral @ np.linalg.solve(zk * np.eye(3) - transition, zk * charge))[2] / (zk - 1)
                     for zk in z])
    return gain / (1 + gain)


def bandwidth_and_peaking(transfer, frequency):
    magnitude = 20 * np.log10(np.abs(transfer))
    below = np.nonzero(magnitude < -3.0103)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError("the jitter transfer does not cross -3 dB inside the grid")
    i = below[0]
    f0, f1 = np.log10(frequency[i - 1]), np.log10(frequency[i])
    crossing = f0 + (-3.0103 - magnitude[i - 1]) * (f1 - f0) / (magnitude[i] - magnitude[i - 1])
    return 10 ** crossing, max(0.0, float(magnitude.max()))


def trim_codes(path=ROOT / "rtl/trim_table.svh"):
    """codes[band][residual - RESIDUAL_MIN] of the logic's own trim table."""
    return trim.read_svh(Path(path).read_text())


# Rows of each part of the model, and the parts that each needs first
ROW_GROUPS = {"loop": ("bw_mhz", "peaking_db"), "jitter": ("jitter_rms_ps",), "supply": ("dj_pp_ps",),
              "lock": ("lock_time_us",)}
NEEDS = {"jitter": "loop", "supply": "loop"}


def evaluate_parts(params, logic, codes=None):
    """Every figure that the parameters allow, with the details behind them, and the error of each failed group.

    The groups are the keys of ROW_GROUPS. A group whose parameter is missing, or whose model fails, leaves its
    figures out and its error in the second result; the jitter and supply groups fail with the loop group.
    """
    constants = logic_constants(logic)
    codes = trim_codes() if codes is None else codes
    figures, details, failures, lock = {}, {}, {}, {}

    # Loop after trim
    def loop_rows():
        search = band_search(params, constants)
        band, residual = search["band"], search["residual"]
        code = trim_code(codes, constants, band, residual)
        icp = pump_current(params, code)
        vctrl = lock_vctrl(params, band)
        kvco = kvco_at(params, band, vctrl)
        bandwidth, peaking = loop.bandwidth_and_peaking(**loop_values(params, icp, kvco))
        grid = np.logspace(5, math.log10(loop.REFERENCE_HZ / 2), 1500)
        sampled_bandwidth, sampled_peaking = bandwidth_and_peaking(sampled_transfer(params, icp, kvco, grid), grid)
        lock.update(icp=icp, kvco=kvco)
        figures.update(bw_mhz=bandwidth / 1e6, peaking_db=peaking, bw_sampled_mhz=sampled_bandwidth / 1e6,
                       peaking_sampled_db=sampled_peaking, band=band, residual=residual, icp_code=code,
                       icp_ua=icp * 1e6, lock_vctrl_v=vctrl, kvco_mhz_per_v=kvco / 1e6)

    # Random jitter, an estimate
    def jitter_rows():
        frequency, spectra = output_noise(params, lock["icp"], lock["kvco"])
        parts = {name: integrated_ps(frequency, psd) for name, psd in spectra.items()}
        figures["jitter_rms_ps"] = integrated_ps(frequency, sum(spectra.values()))
        figures.update({f"jitter_{name}_ps": value for name, value in parts.items()})
        details["spectra"] = {"frequency_hz": frequency, **spectra}

    # Supply ripple
    def supply_rows():
        dj_parts, dj_sum = supply_jitter(params, lock["icp"], lock["kvco"])
        figures["dj_pp_ps"] = dj_sum["pp"]
        figures.update({f"dj_{name}_pp_ps": value for name, value in dj_parts.items()})
        figures.update(dj_aligned_pp_ps=dj_sum["aligned_pp"], dj_phase_deg=dj_sum["phase_deg"],
                       closed_10mhz=dj_sum["closed"], error_10mhz=dj_sum["error"])
        details["supply_shifts_ps"] = dj_sum["shifts"]

    # Cold start
    def lock_rows():
        start = lock_time(params, logic, codes)
        figures.update(lock_time_us=start["lock_s"] * 1e6, search_us=start["search_s"] * 1e6,
                       close_us=start["close_s"] * 1e6, startup_us=start["startup_s"] * 1e6,
                       startup_wait_us=start["startup_wait_s"] * 1e6)
        details.update(trials=start["trials"], lock_counts=start["counts"],
                       worst_close_phase_s=start["worst_close_phase_s"])

    for group, rows in (("loop", loop_rows), ("jitter", jitter_rows), ("supply", supply_rows), ("lock", lock_rows)):
        if NEEDS.get(group) in failures:
            failures[group] = ModelError(f"needs the {NEEDS[group]} rows, which failed")
            continue
        try:
            rows()
        except (ModelError, KeyError) as error:
            failures[group] = error
    figures["details"] = details
    return figures, failures


def evaluate(params, logic, codes=None):
    """Every row figure of the model, each source's part, and the details behind them.

    The first failed group's error is raised, carrying the other groups' figures and details.
    """
    figures, failures = evaluate_parts(params, logic, codes)
    if failures:
        error = next(iter(failures.values()))
        error.figures, error.details = figures, figures.pop("details")
        raise error
    return figures
