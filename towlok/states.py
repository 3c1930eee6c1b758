"""Join time of div8 from each stored state"""

import os
import re
import sys
from pathlib import Path

STATES = 16
STARTS = 2
RATIO = 8
LINE = re.compile(r"(?m)^\s*state\s+(\S+)\s+stored\s+(.*?)\s+fb\s+(.*)$")
START_LINE = re.compile(r"(?m)^\s*start\s+(\S+)\s+stored\s+(.*?)\s+fb\s+(.*)$")


class StatesError(ValueError):
    pass


def samples(text, states=STATES, line=LINE, kind="state"):
    """{state: [fb as a fraction of the supply, one a clock cycle]} from the bench's 'state' or 'start' lines."""
    found = {}
    for state, _, values in line.findall(text):
        try:
            number = int(float(state))
            levels = [float(value) for value in values.split()]
        except ValueError:
            raise StatesError(f"unreadable {kind} line: {kind} {state} fb {values[:60]}") from None
        if number in found:
            raise StatesError(f"{kind} {number} printed twice")
        found[number] = levels
    missing = [state for state in range(states) if state not in found]
    if missing:
        raise StatesError(f"no samples for {kind}s {missing}")
    lengths = {len(levels) for levels in found.values()}
    if len(lengths) != 1:
        raise StatesError(f"states have unequal sample counts {sorted(lengths)}")
    return found


def bits(levels, low=0.25, high=0.75):
    """Logic levels of fb; a sample between the thresholds is undecided and raises."""
    result = []
    for index, level in enumerate(levels):
        if level <= low:
            result.append(0)
        elif level >= high:
            result.append(1)
        else:
            raise StatesError(f"fb at {level:.3f} of the supply in cycle {index} is neither high nor low")
    return result


def join_cycle(sequence, ratio=RATIO):
    """First cycle from which fb repeats ratio/2 high and ratio/2 low to the end of the run.

    Two whole periods of the pattern must follow. A ring that has not joined by then gets the run's
    length, so its figure fails any limit shorter than the run instead of going unprinted."""
    best = None
    for phase in range(ratio):
        ideal = [1 if (index + phase) % ratio < ratio // 2 else 0 for index in range(len(sequence))]
        start = len(sequence)
        while start > 0 and sequence[start - 1] == ideal[start - 1]:
            start -= 1
        if len(sequence) - start >= 2 * ratio and (best is None or start < best):
            best = start
    if best is None:
        return len(sequence)
    return best


def join_cycles(text, states=STATES, ratio=RATIO, line=LINE, kind="state", skip=0):
    """{run: cycles to join} and the largest of them, fb judged from cycle `skip` on."""
    joins = {}
    for run, levels in samples(text, states, line, kind).items():
        try:
            sequence = bits(levels[skip:])
        except StatesError as error:
            raise StatesError(f"{kind} {run}: {error}") from None
        joins[run] = skip + join_cycle(sequence, ratio)
        if joins[run] == len(levels):
            print(f"{kind} {run} never joins the count within {len(levels)} cycles: "
                  + "".join(map(str, sequence)), flush=True)
    return joins, max(joins.values())


def start_joins(text, starts=STARTS, ratio=RATIO):
    """{start: cycles to join} and the largest, for the runs let out of reset after one clock edge.

    fb is not judged before the first edge, where a start from half the supply may leave it undecided."""
    return join_cycles(text, starts, ratio, START_LINE, "start", skip=1)


def main():
    log = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    text = log.read_text()
    joins, worst = join_cycles(text)
    for state, cycles in sorted(joins.items()):
        print(f"join_state_{state} = {cycles}")
    print(f"join_cycles = {worst}")
    starts, worst_start = start_joins(text)
    for start, cycles in sorted(starts.items()):
        print(f"join_start_{start} = {cycles}")
    print(f"join_start_cycles = {worst_start}")


if __name__ == "__main__":
    main()
