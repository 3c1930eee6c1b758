"""Join time of div8 from each stored state"""

import os
import re
import sys
from pathlib import Path

STATES = 16
RATIO = 8
LINE = re.compile(r"(?m)^\s*state\s+(\S+)\s+stored\s+(.*?)\s+fb\s+(.*)$")


class StatesError(ValueError):
    pass


def samples(text, states=STATES):
    """{state: [fb as a fraction of the supply, one a clock cycle]} from the bench's 'state' lines."""
    found = {}
    for state, _, values in LINE.findall(text):
        try:
            number = int(float(state))
            levels = [float(value) for value in values.split()]
        except ValueError:
            raise StatesError(f"unreadable state line: state {state} fb {values[:60]}") from None
        if number in found:
            raise StatesError(f"state {number} printed twice")
        found[number] = levels
    missing = [state for state in range(states) if state not in found]
    if missing:
        raise StatesError(f"no samples for states {missing}")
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


def join_cycles(text, states=STATES, ratio=RATIO):
    """{state: cycles to join} and the largest of them."""
    joins = {}
    for state, levels in samples(text, states).items():
        try:
            sequence = bits(levels)
        except StatesError as error:
            raise StatesError(f"state {state}: {error}") from None
        joins[state] = join_cycle(sequence, ratio)
        if joins[state] == len(sequence):
            print(f"state {state} never joins the count within {len(sequence)} cycles: "
                  + "".join(map(str, sequence)), flush=True)
    return joins, max(joins.values())


def main():
    log = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    joins, worst = join_cycles(log.read_text())
    for state, cycles in sorted(joins.items()):
        print(f"join_state_{state} = {cycles}")
    print(f"join_cycles = {worst}")


if __name__ == "__main__":
    main()
