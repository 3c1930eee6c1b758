"""Minutes of each bench in a sign-off run"""

import sys
from pathlib import Path

# signoff writes cells.spice into a run's folder just before it starts the run
START_FILE = "cells.spice"


def run_span(folder):
    """Start and end (s since the epoch) of one run, from its files' times."""
    start = folder / START_FILE
    if not start.is_file():
        raise SystemExit(f"{folder}: no {START_FILE}, so the run's start is unknown")
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return start.stat().st_mtime, max(times)


def spans(spec_folder):
    """{bench: [(run, start, end)]} for every run under a spec folder."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise SystemExit(f"no spec folder at {spec_folder}")
    found = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        runs = [(run.name, *run_span(run)) for run in sorted(bench.iterdir()) if run.is_dir()]
        if runs:
            found[bench.name] = runs
    if not found:
        raise SystemExit(f"no bench runs under {spec_folder}")
    return found


def table(found):
    """One line a bench: runs, longest run, run minutes added up, and its first start and last end."""
    origin = min(start for runs in found.values() for _, start, _ in runs)
    lines = [f"{'bench':<14} {'runs':>4} {'longest':>8} {'summed':>8} {'from':>6} {'to':>6}   (minutes)"]
    order = sorted(found, key=lambda bench: min(start for _, start, _ in found[bench]))
    for bench in order:
        runs = found[bench]
        lengths = [(end - start) / 60 for _, start, end in runs]
        first = (min(start for _, start, _ in runs) - origin) / 60
        last = (max(end for _, _, end in runs) - origin) / 60
        lines.append(f"{bench:<14} {len(runs):>4} {max(lengths):>8.1f} {sum(lengths):>8.1f} {first:>6.1f} {last:>6.1f}")
    return "\n".join(lines)


def faults(folder):
    """Minutes from the first start to the last end of each planted fault's runs."""
    lines = []
    for fault in sorted(path for path in (Path(folder) / "faults").glob("*") if path.is_dir()):
        spec = fault / "run" / "spec"
        if not spec.is_dir():
            lines.append(f"fault {fault.name}: no spec runs")
            continue
        runs = [span for runs in spans(spec).values() for _, *span in runs]
        minutes = (max(end for _, end in runs) - min(start for start, _ in runs)) / 60
        lines.append(f"fault {fault.name}: {len(runs)} runs in {minutes:.1f} min")
    return "\n".join(lines)


def main():
    folder = Path(sys.argv[1])
    print(f"bench minutes of {folder} (from each run folder's file times)")
    print(table(spans(folder / "spec")))
    text = faults(folder)
    if text:
        print(text)


if __name__ == "__main__":
    main()
