"""Logic bench cases"""

import functools
import json
import os

import cocotb
from cocotb.triggers import Timer

import environment
from environment import (BAND_FAIL, BAND_FAILED, BAND_OVERRIDE, CLOCK_PS, CODES, CONTROL, COUNT_HIGH,
                         COUNT_LOW, ICP_OVERRIDE, LOCK_LOST, LOCKED, MANUAL_BAND, MANUAL_ICP, NO_RELOCK,
                         REFERENCE_LOST, REFERENCE_PS, RESET_OUTPUTS, RESTART, START_CLOSED, STATE,
                         STATUS, WINDOW_CYCLES, Checks, Surroundings, now_ps)
from towlok import logic_bench, logic_params, model

CALIBRATION = logic_bench.read_calibration(os.environ["LOGIC_BENCH_CALIBRATION"])
TRIM = CALIBRATION["trim"]
LOGIC = logic_params.read()

# Bounds in clk_logic cycles
LOCK_TIME_US = 15
LOCK_CYCLES = int(LOCK_TIME_US * 1e6 / CLOCK_PS)
SEARCH_CYCLES = int(12e6 / CLOCK_PS)
HOLD_WINDOWS = 4

planned = []


def case(function):
    """Register a case; an exception inside it counts as one failed check."""
    planned.append(function.__name__)

    @functools.wraps(function)
    async def run(dut):
        checks = Checks(function.__name__)
        environment.errors.clear()
        try:
            await function(dut, checks)
        except Exception as error:
            checks.end(error)
            return
        errors = environment.errors
        checks("surroundings ran without error", not errors, errors[0] if errors else "")
        checks.end()

    return cocotb.test()(run)


def params_at(corner):
    return logic_bench.corner_params(CALIBRATION, corner)


def us(time_ps):
    return time_ps * 1e-6


async def started(dut, params, **settings):
    surroundings = Surroundings(dut, params)
    for key, value in settings.items():
        setattr(surroundings, key, value)
    surroundings.start()
    await surroundings.reset()
    return surroundings


# Shared checks

def check_reset_outputs(checks, outputs, when):
    wrong = {name: value for name, value in outputs.items() if RESET_OUTPUTS[name] != value}
    checks(f"outputs at their reset values {when}", not wrong, f"wrong: {wrong}" if wrong else "")


def check_counts(checks, surroundings, expected):
    """Every count taken with the loop open fits the frequency that the bench gave during it."""
    misfits, checked = [], 0
    for time, value, middle in surroundings.counts:
        if middle is None or middle["preset"] != 1 or middle["en_vco"] != 1:
            continue
        exact = expected(middle)
        checked += 1
        if value is None or not logic_bench.count_fits(value, exact):
            misfits.append(f"{value} at {us(time):.3f} us against {exact:.2f} for band {middle['band']}")
    checks("every count taken with the loop open fits its band", checked > 0 and not misfits,
           f"{checked} counts" + (f", first misfit {misfits[0]}" if misfits else ""))


def check_search(checks, params, sample):
    counts = logic_bench.band_counts(params)
    nearest = logic_bench.acceptable_bands(counts)
    band, icp = sample["band"], sample["icp"]
    checks("band nearest 256 chosen", band in nearest,
           f"band {band} counts {counts[band]:.2f}; nearest {nearest}" if band in counts else f"band {band}")
    if band in counts:
        codes = logic_bench.acceptable_codes(TRIM, band, counts[band])
        checks("icp from the trim table", icp in codes, f"icp {icp}, table {codes}")


def check_close(checks, surroundings, count=1):
    closes = surroundings.closes
    aligned = all(together for _, together, _ in closes)
    held = all(cycles >= 1 for _, _, cycles in closes)
    checks("preset, pfd_en and div_rst released at one clk_logic edge", len(closes) >= count and aligned,
           f"{len(closes)} closes")
    checks("div8 held in reset before the close", len(closes) >= count and held,
           "cycles " + ", ".join(str(cycles) for _, _, cycles in closes) if closes else "no close")


def check_known(checks, surroundings):
    unknown = surroundings.unknown
    checks("no output unknown after reset", not unknown,
           f"first {unknown[0][1]} at {us(unknown[0][0]):.3f} us" if unknown else "")


def open_count(surroundings):
    """The exact window count that the bench's oscillator gives for a sample with the loop open."""
    params = surroundings.params

    def expected(sample):
        if surroundings.oscillator == "dead" or sample["div_rst"] == 1:
            return 0.0
        if surroundings.oscillator == "free":
            return logic_bench.exact_count(surroundings.free_hz)
        return logic_bench.exact_count(logic_bench.frequency(params, sample["band"]))

    return expected


async def cold_start_to_lock(checks, surroundings):
    """Release the reset and wait for lock; the time of lock, or None."""
    start = await surroundings.release()
    locked = await surroundings.wait_for(lambda s: s["lock"] == 1, LOCK_CYCLES)
    if checks("lock reached within the specification's lock time", locked is not None,
              f"{us(locked - start):.2f} us" if locked else f"no lock in {LOCK_TIME_US} us"):
        close = surroundings.closes[0][0] if surroundings.closes else None
        sample = surroundings.at(close) if close else surroundings.outputs()
        checks.note(f"lock after {us(locked - start):.2f} us, band {sample['band']}, icp {sample['icp']}")
    return locked


async def hold_lock(checks, surroundings, windows=HOLD_WINDOWS):
    dropped = await surroundings.wait_for(lambda s: s["lock"] != 1, windows * WINDOW_CYCLES)
    checks(f"lock held for {windows} more windows", dropped is None)


async def band_failure(checks, surroundings):
    start = await surroundings.release()
    failed = await surroundings.wait_for(lambda s: s["band_fail"] == 1, SEARCH_CYCLES)
    checks("band_fail raised", failed is not None,
           f"after {us(failed - start):.2f} us" if failed else "not within 12 us")
    await surroundings.cycles(2 * WINDOW_CYCLES)
    outputs = surroundings.outputs()
    held = outputs["preset"] == 1 and outputs["pfd_en"] == 0 and outputs["lock"] == 0
    checks("preset held, detector off and no lock", held and not surroundings.closes,
           f"preset {outputs['preset']}, pfd_en {outputs['pfd_en']}, lock {outputs['lock']}")
    status = await surroundings.read(STATUS)
    checks("status shows band_fail", status is not None and status & BAND_FAIL, f"status {status}")
    check_known(checks, surroundings)


# Cold start at each corner's table

async def cold_start(dut, checks, corner):
    params = params_at(corner)
    surroundings = await started(dut, params)
    check_reset_outputs(checks, surroundings.outputs(), "during reset")
    registers = [await surroundings.peek(address) for address in range(8)]
    checks("registers at their reset values", registers[:4] + registers[5:7] == [0] * 6 and registers[4] == 0x88,
           f"read {registers}")

    locked = await cold_start_to_lock(checks, surroundings)
    if surroundings.closes:
        check_search(checks, params, surroundings.at(surroundings.closes[0][0]))
    check_close(checks, surroundings)
    check_counts(checks, surroundings, open_count(surroundings))
    if locked:
        await hold_lock(checks, surroundings)
        outputs = surroundings.outputs()
        codes = await surroundings.read(CODES)
        checks("codes register matches band and icp", codes == (outputs["band"] << 4 | outputs["icp"]),
               f"read {codes}, ports {outputs['band']} and {outputs['icp']}")
        status = await surroundings.read(STATUS)
        checks("status shows lock alone", status == LOCKED, f"status {status}")
    check_known(checks, surroundings)


@case
async def cold_start_tt(dut, checks):
    await cold_start(dut, checks, "tt")


@case
async def cold_start_ss_hot(dut, checks):
    await cold_start(dut, checks, "ss_hot")


@case
async def cold_start_ff_cold(dut, checks):
    await cold_start(dut, checks, "ff_cold")


# The nearer band on each side of 256

async def nearer_side(dut, checks, band, exact):
    """The tt table scaled so that band counts exact; the other side is over two counts away."""
    base = params_at("tt")
    params = logic_bench.scaled(base, exact / logic_bench.band_counts(base)[band])
    counts = logic_bench.band_counts(params)
    checks.note(f"bands {band - 1} to {band + 1} count "
                + ", ".join(f"{counts[b]:.2f}" for b in (band - 1, band, band + 1)))
    surroundings = await started(dut, params)
    await surroundings.release()
    closed = await surroundings.wait_for(lambda s: s["preset"] == 0, SEARCH_CYCLES)
    if checks("loop closed", closed is not None):
        check_search(checks, params, surroundings.at(closed))
    check_counts(checks, surroundings, open_count(surroundings))


@case
async def nearer_band_below(dut, checks):
    await nearer_side(dut, checks, 6, 255.6)


@case
async def nearer_band_above(dut, checks):
    await nearer_side(dut, checks, 7, 256.4)


# Calibrations that can't succeed

@case
async def target_above_bank(dut, checks):
    params = params_at("tt")
    counts = logic_bench.band_counts(params)
    await band_failure(checks, await started(dut, logic_bench.scaled(params, 244 / counts[15])))


@case
async def target_below_bank(dut, checks):
    params = params_at("tt")
    counts = logic_bench.band_counts(params)
    await band_failure(checks, await started(dut, logic_bench.scaled(params, 268 / counts[0])))


@case
async def dead_oscillator(dut, checks):
    surroundings = await started(dut, params_at("tt"), oscillator="dead")
    await band_failure(checks, surroundings)


@case
async def oscillator_starts_late(dut, checks):
    surroundings = await started(dut, params_at("tt"), oscillator="dead")
    start = await surroundings.release()
    failed = await surroundings.wait_for(lambda s: s["band_fail"] == 1, SEARCH_CYCLES)
    checks("band_fail raised while fb is dead", failed is not None,
           f"after {us(failed - start):.2f} us" if failed else "not within 12 us")
    await surroundings.cycles(4 * WINDOW_CYCLES)

    surroundings.oscillator = "model"
    running = now_ps()
    cleared = await surroundings.wait_for(lambda s: s["band_fail"] == 0, 3 * WINDOW_CYCLES)
    checks("band_fail lowered within 2 windows of fb's start", cleared is not None,
           f"{us(cleared - running):.2f} us after it" if cleared else "")
    locked = await surroundings.wait_for(lambda s: s["lock"] == 1, LOCK_CYCLES)
    checks(f"lock within {LOCK_TIME_US} us of fb's start, with no restart or reset", locked is not None,
           f"{us(locked - running):.2f} us after it" if locked else "")
    if locked:
        check_search(checks, surroundings.params, surroundings.outputs())
    status = await surroundings.read(STATUS)
    checks("status shows lock and the sticky band failure", status == LOCKED | BAND_FAILED, f"status {status}")
    check_known(checks, surroundings)


@case
async def free_running_divider(dut, checks):
    surroundings = await started(dut, params_at("tt"), oscillator="free", free_hz=4.003e9)
    await band_failure(checks, surroundings)
    check_counts(checks, surroundings, open_count(surroundings))


# Reset in mid-search

@case
async def reset_in_search(dut, checks):
    params = params_at("tt")
    surroundings = await started(dut, params)
    await surroundings.release()
    searching = await surroundings.wait_for(
        lambda s: len([c for c in surroundings.counts if c[2] and c[2]["preset"] == 1]) >= 3, SEARCH_CYCLES)
    checks("search under way", searching is not None)
    await surroundings.cycles(WINDOW_CYCLES // 2)

    await surroundings.reset(hold_ns=64)
    check_reset_outputs(checks, surroundings.outputs(), "in the reset")
    count = [await surroundings.peek(address) for address in (COUNT_LOW, COUNT_HIGH, STATE)]
    checks("last count and state cleared by the reset", count == [0, 0, 0], f"read {count}")

    locked = await cold_start_to_lock(checks, surroundings)
    if surroundings.closes:
        check_search(checks, params, surroundings.at(surroundings.closes[0][0]))
    check_counts(checks, surroundings, open_count(surroundings))
    check_known(checks, surroundings)


# Offsets that the loop can't pull: the oscillator sits on a rail after the close

async def railed(dut, checks, offset_hz, windows):
    surroundings = await started(dut, params_at("tt"), railed_hz=4e9 + offset_hz)
    await surroundings.release()
    closed = await surroundings.wait_for(lambda s: s["preset"] == 0, SEARCH_CYCLES)
    checks("loop closed", closed is not None)
    await surroundings.cycles(windows * WINDOW_CYCLES)
    rises = [time for time in surroundings.lock_rises if closed and time > closed]
    falls = [time for time in surroundings.lock_falls if rises and time > rises[0]]
    checks.note(f"lock rose {len(rises)} times and fell {len(falls)} times in {windows} windows")
    return surroundings, rises, falls


@case
async def offset_20mhz_low(dut, checks):
    surroundings, rises, falls = await railed(dut, checks, -20e6, 16)
    checks("lock never asserted", not rises,
           f"first at {us(rises[0]):.2f} us" if rises else "")
    check_known(checks, surroundings)


@case
async def offset_1mhz_high(dut, checks):
    surroundings, rises, falls = await railed(dut, checks, 1e6, 80)
    checks("lock never asserted, or cleared", not rises or falls)
    if rises:
        status = await surroundings.read(STATUS)
        checks("sticky loss of lock set", status is not None and status & LOCK_LOST, f"status {status}")
    check_known(checks, surroundings)


# Cycle slips in lock

async def slip(dut, checks, relock):
    params = params_at("tt")
    surroundings = await started(dut, params)
    locked = await cold_start_to_lock(checks, surroundings)
    if not locked:
        return
    band = surroundings.outputs()["band"]
    await surroundings.write(CONTROL, 0 if relock else NO_RELOCK)
    await surroundings.cycles(2 * WINDOW_CYCLES)

    # Swallow four fb edges, as a divider upset would, with the loop's phase kept
    surroundings.swallow = 4
    slipped = now_ps()
    lost = await surroundings.wait_for(lambda s: s["lock"] != 1, 3 * WINDOW_CYCLES)
    checks("lock cleared by the slip", lost is not None,
           f"{us(lost - slipped):.2f} us after it" if lost else "not within 3 windows")
    status = await surroundings.read(STATUS)
    checks("sticky loss of lock set", status is not None and status & LOCK_LOST, f"status {status}")
    if not lost:
        return
    return surroundings, band, lost


@case
async def slip_without_relock(dut, checks):
    slipped = await slip(dut, checks, relock=False)
    if not slipped:
        return
    surroundings, band, lost = slipped
    back = await surroundings.wait_for(lambda s: s["lock"] == 1, 6 * WINDOW_CYCLES)
    checks("lock returns after two good windows", back is not None,
           f"{us(back - lost):.2f} us after the loss" if back else "not within 6 windows")
    searched = [s for t, s in zip(surroundings.sample_times, surroundings.samples)
                if t >= lost and (s["preset"] != 0 or s["band"] != band)]
    checks("no new search", not searched)
    await surroundings.write(STATUS, LOCK_LOST)
    status = await surroundings.read(STATUS)
    checks("sticky loss of lock cleared by writing 1", status is not None and not status & LOCK_LOST,
           f"status {status}")
    check_known(checks, surroundings)


@case
async def slip_with_relock(dut, checks):
    slipped = await slip(dut, checks, relock=True)
    if not slipped:
        return
    surroundings, band, lost = slipped
    search = await surroundings.wait_for(lambda s: s["preset"] == 1, 2 * WINDOW_CYCLES)
    checks("search restarted", search is not None)
    back = await surroundings.wait_for(lambda s: s["lock"] == 1, LOCK_CYCLES)
    checks("lock returns after the new search", back is not None,
           f"{us(back - lost):.2f} us after the loss" if back else f"not within {LOCK_TIME_US} us")
    check_known(checks, surroundings)


# Relock after fb stops in lock

def samples_after(surroundings, after):
    return [sample for time, sample in zip(surroundings.sample_times, surroundings.samples) if time > after]


def hold_offs(surroundings, after):
    """Lengths in cycles of the relock waits after a time; a close step's hold of a few cycles is left out."""
    return logic_bench.held_runs(samples_after(surroundings, after), LOGIC["RELOCK_HOLD_CYCLES"] // 2)


def band_fail_edges(surroundings, after):
    return logic_bench.edges([sample["band_fail"] for sample in samples_after(surroundings, after)])


async def locked_in(dut, checks, params):
    surroundings = await started(dut, params)
    locked = await cold_start_to_lock(checks, surroundings)
    if not locked:
        return None
    await surroundings.cycles(2 * WINDOW_CYCLES)
    return surroundings


async def fb_outage(dut, checks, outage_us):
    surroundings = await locked_in(dut, checks, params_at("tt"))
    if not surroundings:
        return
    band = surroundings.outputs()["band"]

    # Stop fb, as an oscillator or divider that halts would, and start it again
    surroundings.oscillator = "dead"
    stopped = now_ps()
    lost = await surroundings.wait_for(lambda s: s["lock"] != 1, 2 * WINDOW_CYCLES)
    checks("lock cleared after fb stops", lost is not None,
           f"{us(lost - stopped):.2f} us after it" if lost else "not within 2 windows")
    await Timer(round(outage_us * 1e6 - (now_ps() - stopped)), "ps")
    surroundings.oscillator = "model"
    returned = now_ps()

    back = await surroundings.wait_for(lambda s: s["lock"] == 1, LOCK_CYCLES)
    checks(f"lock returns within {LOCK_TIME_US} us of fb's return, with no restart or reset", back is not None,
           f"{us(back - returned):.2f} us after it" if back else f"not within {LOCK_TIME_US} us")
    tries = hold_offs(surroundings, stopped)
    rises, falls = band_fail_edges(surroundings, stopped)
    checks.note(f"{len(tries)} relock waits, band_fail rose {rises} and fell {falls} times")
    if back:
        checks("relock in the band held before", surroundings.outputs()["band"] == band,
               f"band {surroundings.outputs()['band']}, held {band}")
        await hold_lock(checks, surroundings, 2)
    outputs = surroundings.outputs()
    checks("band_fail low at the end", outputs["band_fail"] == 0)
    status = await surroundings.read(STATUS)
    checks("sticky loss of lock set", status is not None and status & LOCK_LOST, f"status {status}")
    return surroundings, stopped, status, rises, falls


@case
async def fb_outage_5us(dut, checks):
    outage = await fb_outage(dut, checks, 5)
    if not outage:
        return
    surroundings, stopped, status, rises, falls = outage
    checks("band_fail never raised, the tries spanning the outage", rises == 0 and status is not None
           and not status & BAND_FAILED, f"status {status}")
    check_known(checks, surroundings)


@case
async def fb_outage_20us(dut, checks):
    outage = await fb_outage(dut, checks, 20)
    if not outage:
        return
    surroundings, stopped, status, rises, falls = outage
    checks("band_fail raised once the tries ran out, and lowered when fb counted again",
           rises == 1 and falls == 1, f"rose {rises}, fell {falls}")
    checks("sticky band failure set", status is not None and status & BAND_FAILED, f"status {status}")
    await surroundings.write(STATUS, BAND_FAILED | LOCK_LOST)
    status = await surroundings.read(STATUS)
    checks("sticky bits cleared by writing 1", status == LOCKED, f"status {status}")
    check_known(checks, surroundings)


@case
async def oscillator_dies_in_lock(dut, checks):
    surroundings = await locked_in(dut, checks, params_at("tt"))
    if not surroundings:
        return
    surroundings.oscillator = "dead"
    stopped = now_ps()
    failed = await surroundings.wait_for(lambda s: s["band_fail"] == 1, LOCK_CYCLES)
    checks(f"band_fail raised within {LOCK_TIME_US} us of fb stopping", failed is not None,
           f"after {us(failed - stopped):.2f} us" if failed else f"not within {LOCK_TIME_US} us")
    tries = hold_offs(surroundings, stopped)
    checks(f"{LOGIC['RELOCK_TRIES']} tries, each after a wait of {LOGIC['RELOCK_HOLD_CYCLES']} cycles",
           tries == [LOGIC["RELOCK_HOLD_CYCLES"]] * LOGIC["RELOCK_TRIES"], f"waits {tries}")

    await surroundings.cycles(4 * WINDOW_CYCLES)
    outputs = surroundings.outputs()
    checks("preset held, detector off, no lock and band_fail still high", outputs["preset"] == 1
           and outputs["pfd_en"] == 0 and outputs["lock"] == 0 and outputs["band_fail"] == 1, f"{outputs}")
    status = await surroundings.read(STATUS)
    checks("status shows band_fail, its sticky bit and the loss",
           status == BAND_FAIL | BAND_FAILED | LOCK_LOST, f"status {status}")
    check_known(checks, surroundings)


# Relocks with the target midway between two bands

async def relock_by_slip(checks, surroundings, number, phase=0.0):
    """Swallow four fb edges with auto-relock on; the band and the trial bands of the relock, or None.

    From the slip on, div8 starts phase of an fb period late after each reset, which moves every
    count of the relock by that part of a count.
    """
    surroundings.start_delay_ps = phase * REFERENCE_PS
    surroundings.swallow = 4
    slipped = now_ps()
    lost = await surroundings.wait_for(lambda s: s["lock"] != 1, 3 * WINDOW_CYCLES)
    back = lost and await surroundings.wait_for(lambda s: s["lock"] == 1, LOCK_CYCLES)
    if not checks(f"relock {number} locked again within {LOCK_TIME_US} us", back,
                  f"{us(back - lost):.2f} us after the loss" if back else "lock not lost" if not lost else ""):
        return None
    trials = {s["band"] for t, s in zip(surroundings.sample_times, surroundings.samples)
              if slipped < t < back and s["preset"] == 1 and s["div_rst"] == 0}
    await surroundings.cycles(2 * WINDOW_CYCLES)
    return surroundings.outputs()["band"], trials


@case
async def relocks_midway(dut, checks):
    params = logic_bench.midway(params_at("tt"), 9)
    counts = logic_bench.band_counts(params)
    checks.note(f"bands 9 and 10 count {counts[9]:.2f} and {counts[10]:.2f}")
    surroundings = await locked_in(dut, checks, params)
    if not surroundings:
        return
    band = surroundings.outputs()["band"]
    checks("first lock in band 9 or 10", band in (9, 10), f"band {band}")

    bands, trials = [], set()
    for number in range(1, 5):
        relocked = await relock_by_slip(checks, surroundings, number, phase=number / 4)
        if relocked is None:
            return
        bands.append(relocked[0])
        trials |= relocked[1]
    checks.note(f"bands after the relocks {bands}, trial bands {sorted(trials)}")
    checks("every relock in the band held first", bands == [band] * 4, f"first {band}, then {bands}")
    checks("no band but the held one tried", trials == {band}, f"tried {sorted(trials)}")
    check_known(checks, surroundings)


@case
async def relock_after_drift(dut, checks):
    params = params_at("tt")
    surroundings = await locked_in(dut, checks, params)
    if not surroundings:
        return
    band = surroundings.outputs()["band"]

    # Move every band up by 5 counts at the preset, the loop in lock keeping its own curve
    moved = logic_bench.scaled(params, (256 + 5) / logic_bench.band_counts(params)[band])
    surroundings.params = moved
    counts = logic_bench.band_counts(moved)
    nearest = logic_bench.acceptable_bands(counts)
    checks.note(f"band {band} now counts {counts[band]:.2f}, nearest {nearest}")
    relocked = await relock_by_slip(checks, surroundings, 1)
    if relocked is None:
        return
    checks("relock leaves the held band that misses for the nearest", relocked[0] in nearest and relocked[0] != band,
           f"band {relocked[0]}, tried {sorted(relocked[1])}")
    check_known(checks, surroundings)


async def relock_in_drifted_band(checks, surroundings, number, phase, held, limits):
    """Relock by a slip with the held band drifted; check that the loop comes back with its gain held."""
    start = now_ps()
    relocked = await relock_by_slip(checks, surroundings, number, phase)
    if relocked is None:
        return None
    outputs = surroundings.outputs()
    band, icp = outputs["band"], outputs["icp"]
    params = surroundings.params
    counts = logic_bench.band_counts(params)
    # The first window of the held band after the slip is the held trial
    read = [value for time, value, middle in surroundings.counts if time > start and middle
            and middle["preset"] == 1 and middle["band"] == held and value is not None][:1]
    checks.note(f"relock {number}: held band {held} read {read[0] if read else 'nothing'}, then band {band}, "
                f"icp {icp}, trial bands {sorted(relocked[1])}")
    checks(f"relock {number}: band {held} left, or kept with a pump code inside its range",
           band != held or model.code_inside(icp), f"band {band}, icp {icp}")
    checks(f"relock {number}: icp from the trim table", icp in logic_bench.acceptable_codes(TRIM, band, counts[band]),
           f"icp {icp}, table {logic_bench.acceptable_codes(TRIM, band, counts[band])}")
    try:
        result = logic_bench.loop_at_lock(params, band, icp)
    except ValueError as error:
        checks(f"relock {number}: loop bandwidth and peaking inside their rows", False, str(error))
        return read
    misses = logic_bench.loop_verdict(result, limits)
    checks(f"relock {number}: loop bandwidth and peaking inside their rows", not misses,
           f"vctrl {result['vctrl']:.3f} V, Kvco {result['kvco_hz_per_v'] / 1e6:.0f} MHz/V, "
           f"{result['bw_hz'] / 1e6:.2f} MHz, {result['peaking_db']:.2f} dB" + (f"; {', '.join(misses)}" if misses else ""))
    return read


@case
async def relock_held_band_ff_cold(dut, checks):
    cold = params_at("ff_cold")
    held = 9
    counts = logic_bench.band_counts(cold)
    warm = logic_bench.scaled(cold, logic_bench.TARGET_COUNT / counts[held])
    limits = logic_bench.loop_limits()
    checks.note(f"at ff_cold bands 8 and 9 count {counts[8]:.2f} and {counts[9]:.2f}; "
                f"the first lock of each try is on the table scaled so that band 9 counts 256")

    # Lock warm in band 9, then let the table drift to ff_cold's and slip, four times
    surroundings = await started(dut, warm)
    await surroundings.release()
    reads = []
    for number, phase in enumerate((0.0, 0.25, 0.5, 0.75), 1):
        surroundings.params = warm
        surroundings.start_delay_ps = 0
        if number > 1:
            await surroundings.write(CONTROL, RESTART)
        locked = await surroundings.wait_for(lambda s: s["lock"] == 1, LOCK_CYCLES)
        band = surroundings.outputs()["band"]
        if not checks(f"try {number}: lock in band {held} on the scaled table", locked is not None and band == held,
                      f"band {band}" if locked else f"no lock in {LOCK_TIME_US} us"):
            return
        await surroundings.cycles(2 * WINDOW_CYCLES)
        surroundings.params = cold
        read = await relock_in_drifted_band(checks, surroundings, number, phase, held, limits)
        if read is None:
            return
        reads += read

    # Check that the case met the hazard: a held band read near enough to be kept by its count alone
    near = [value for value in reads if abs(value - logic_bench.TARGET_COUNT) <= LOGIC["HELD_BAND_COUNTS"]]
    checks(f"band {held} read within {LOGIC['HELD_BAND_COUNTS']} of 256 in some relock", len(reads) >= 4 and near,
           f"reads {reads}")
    check_known(checks, surroundings)


# Reference lost in lock

@case
async def reference_stopped(dut, checks):
    surroundings = await started(dut, params_at("tt"))
    locked = await cold_start_to_lock(checks, surroundings)
    if not locked:
        return
    await surroundings.cycles(WINDOW_CYCLES)
    band = surroundings.outputs()["band"]
    top = surroundings.params["oscillator"][band]["vctrl"][-1]
    slowest = logic_bench.frequency(surroundings.params, band, top)
    surroundings.reference_on = False
    await Timer(round(64 * 16e12 / slowest), "ps")
    lock = surroundings.outputs()["lock"]
    checks("lock cleared within 64 fb cycles of the last clk_logic edge", lock == 0,
           f"lock {lock} after {64 * 16e9 / slowest:.0f} ns")

    surroundings.reference_on = True
    await surroundings.cycles(4)
    status = await surroundings.read(STATUS)
    checks("sticky reference loss set", status is not None and status & REFERENCE_LOST, f"status {status}")
    await surroundings.write(STATUS, REFERENCE_LOST)
    status = await surroundings.read(STATUS)
    checks("sticky reference loss cleared by writing 1", status is not None and not status & REFERENCE_LOST,
           f"status {status}")
    check_known(checks, surroundings)


# Start-closed entry with manual codes

@case
async def start_closed(dut, checks):
    params = params_at("tt")
    counts = logic_bench.band_counts(params)
    band = logic_bench.acceptable_bands(counts)[0]
    icp = logic_bench.acceptable_codes(TRIM, band, counts[band])[0]
    surroundings = await started(dut, params)
    await surroundings.release()
    await surroundings.cycles(4)
    await surroundings.write(BAND_OVERRIDE, band)
    await surroundings.write(ICP_OVERRIDE, icp)
    await surroundings.write(CONTROL, MANUAL_BAND | MANUAL_ICP | START_CLOSED)
    surroundings.closes.clear()
    written = await surroundings.write(CONTROL, MANUAL_BAND | MANUAL_ICP | START_CLOSED | RESTART)

    closed = await surroundings.wait_for(lambda s: s["preset"] == 0, 16)
    checks("loop closed within 16 cycles of the restart", closed is not None,
           f"{round((closed - written) / CLOCK_PS)} cycles" if closed else "")
    check_close(checks, surroundings)
    step = surroundings.at(written + CLOCK_PS)
    checks("close step at the edge after the restart", step is not None and step["div_rst"] == 1
           and step["en_bias"] == 1 and step["en_vco"] == 1 and step["preset"] == 1, f"{step}")
    after = [s for t, s in zip(surroundings.sample_times, surroundings.samples) if t > written]
    checks("manual codes from the edge after the restart",
           after and all(s["band"] == band and s["icp"] == icp for s in after),
           f"band {band}, icp {icp}")
    checks("bias and oscillator on at the close", closed is not None and
           all(surroundings.at(closed)[name] == 1 for name in ("en_bias", "en_vco")))
    control = await surroundings.read(CONTROL)
    checks("restart bit cleared", control == MANUAL_BAND | MANUAL_ICP | START_CLOSED, f"control {control}")
    locked = await surroundings.wait_for(lambda s: s["lock"] == 1, 8 * WINDOW_CYCLES)
    checks("lock within 8 windows of the close", locked is not None,
           f"{us(locked - closed):.2f} us" if locked and closed else "")
    check_known(checks, surroundings)


# Registers

@case
async def registers(dut, checks):
    surroundings = await started(dut, params_at("tt"))
    await surroundings.release()
    await surroundings.cycles(4)

    for address, name in ((BAND_OVERRIDE, "band override"), (ICP_OVERRIDE, "icp override")):
        values = []
        for value in (0x0A, 0x05):
            await surroundings.write(address, value)
            read = await surroundings.read(address)
            values.append(None if read is None else read & 0x0F)
        checks(f"{name} written and read back", values == [0x0A, 0x05], f"read {values}")

    values = []
    for value in (NO_RELOCK, 0):
        await surroundings.write(CONTROL, value)
        values.append(await surroundings.read(CONTROL))
    checks("control written and read back", values == [NO_RELOCK, 0], f"read {values}")

    for address, name in ((CODES, "codes in use"), (STATE, "state")):
        before = await surroundings.read(address)
        await surroundings.write(address, 0xFF ^ (before or 0))
        after = await surroundings.read(address)
        checks(f"{name} ignores writes", after == before, f"{before} then {after}")

    locked = await surroundings.wait_for(lambda s: s["lock"] == 1, LOCK_CYCLES)
    if checks("lock reached before the restart", locked is not None):
        await surroundings.write(CONTROL, RESTART)
        control = await surroundings.read(CONTROL)
        outputs = surroundings.outputs()
        checks("restart bit clears itself", control == 0, f"control {control}")
        checks("restart opens the loop and presets", outputs["preset"] == 1 and outputs["pfd_en"] == 0
               and outputs["lock"] == 0, f"preset {outputs['preset']}, pfd_en {outputs['pfd_en']}, "
               f"lock {outputs['lock']}")
    check_known(checks, surroundings)


def write_plan():
    with open(os.environ["LOGIC_BENCH_RESULTS"], "a") as results:
        results.write(json.dumps({"plan": planned}) + "\n")


write_plan()
