"""Crossing-corner results"""

import json
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("ss_cold", "ff_hot_low", "ss_bcs", "ff_wcs", "ss_bcs_hot")
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) *= *(\S+)\s*$")


class CrossingError(ValueError):
    pass


def block_results(text, corner):
    """{deck: {figure: text}} from a block runner log, with None for a deck that failed."""
    decks, current = {}, None
    for line in text.splitlines():
        heading = re.match(r"^== (\S+) at (\S+)$", line)
        if heading:
            current = heading.group(1)
            if heading.group(2) != corner:
                raise CrossingError(f"the log of {corner} holds a run at {heading.group(2)}")
            decks[current] = {}
        elif line.startswith("FAILED"):
            if current is None:
                raise CrossingError(f"a failure before any deck: {line}")
            decks[current] = None
        elif current is not None and decks[current] is not None:
            match = FIGURE_LINE.match(line)
            if match:
                decks[current][match.group(1)] = match.group(2)
    if not decks:
        raise CrossingError(f"no deck ran at {corner}")
    return decks


def row_results(report):
    """[(row, status, text)] from the spec check of signoff's report.json."""
    try:
        items = report["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        raise CrossingError("the sign-off report holds no spec check") from None
    if not items:
        raise CrossingError("the sign-off report holds no spec items")
    try:
        return [(item["name"], item["status"], item.get("text", "")) for item in items]
    except (KeyError, TypeError):
        raise CrossingError("a spec item lacks its name or status") from None


def run_figures(spec_folder, rows):
    """{row: {run: text}} of every run folder of each row's bench, read from a deck's run and post logs or a
    command's log."""
    found = {}
    for name, figure in rows.items():
        bench, figure_name = figure.split(".", 1)
        pattern = re.compile(rf"(?m)^{re.escape(figure_name)} *= *(\S*)\s*$")
        runs = {}
        for run in sorted((Path(spec_folder) / bench).glob("*/")):
            text = "".join(log.read_text() for log in (run / "run.log", run / "post.log", run / "command.log")
                           if log.exists())
            match = pattern.search(text)
            runs[run.name] = match.group(1) if match and match.group(1) else "no value"
        if not runs:
            raise CrossingError(f"no run of bench {bench} for row {name}")
        found[name] = runs
    return found


def number(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return None


def deck_table(decks_by_corner, deck):
    """RST grid of one deck's figures over the corners."""
    figures = []
    for corner in CORNERS:
        for name in (decks_by_corner[corner].get(deck) or {}):
            if name not in figures:
                figures.append(name)
    header = ["figure", *CORNERS]
    body = []
    if any(decks_by_corner[corner].get(deck) is None for corner in CORNERS):
        body.append(["run", *("FAILED" if decks_by_corner[corner].get(deck) is None else "ran" for corner in CORNERS)])
    for name in figures:
        cells = []
        for corner in CORNERS:
            values = decks_by_corner[corner].get(deck) or {}
            value = number(values.get(name))
            cells.append("" if name not in values else (f"{value:.4g}" if value is not None else values[name]))
        body.append([name, *cells])
    return grid(header, body)


def grid(header, body):
    widths = [max(len(str(row[i])) for row in [header, *body]) for i in range(len(header))]
    line = "+" + "+".join("-" * (w + 2) for w in widths) + "+"
    def text(row):
        return "| " + " | ".join(str(cell).ljust(w) for cell, w in zip(row, widths)) + " |"
    out = [line, text(header), line.replace("-", "="), *[text(row) + "\n" + line for row in body]]
    return "\n".join(out)


def main(folder):
    folder = Path(folder)
    problems = []

    # Read the sign-off rows
    report_path = folder / "signoff" / "report.json"
    if not report_path.exists():
        raise CrossingError(f"no sign-off report at {report_path}")
    report = json.loads(report_path.read_text())
    rows = row_results(report)
    print(f"sign-off verdict: {report.get('verdict', '?')}")
    for name, status, text in rows:
        print(f"{status:5s} {name}: {text}")
        if status != "pass":
            problems.append(f"row {name}: {status}, {text}")
    for note in report["checks"]["spec"].get("notes", []):
        print(f"      note: {note}")

    # List each row's value in every run, including runs that gave none
    limits = tomllib.loads((Path(__file__).resolve().parent.parent / "crossings/crossings.limits.toml").read_text())
    rows = {spec["name"]: spec["figure"] for spec in limits["spec"]}
    for name, runs in run_figures(folder / "signoff" / "spec", rows).items():
        print(f"{name}: " + ", ".join(f"{run} {value}" for run, value in runs.items()))

    # Read the block decks
    decks_by_corner = {}
    for corner in CORNERS:
        log = folder / f"blocks_{corner}.log"
        if not log.exists():
            raise CrossingError(f"no block log at {log}")
        decks_by_corner[corner] = block_results(log.read_text(), corner)
    decks = sorted({deck for found in decks_by_corner.values() for deck in found})
    sections = []
    for deck in decks:
        for corner in CORNERS:
            if deck not in decks_by_corner[corner]:
                problems.append(f"deck {deck} did not run at {corner}")
            elif decks_by_corner[corner][deck] is None:
                problems.append(f"deck {deck} failed at {corner}")
        sections.append(f"{deck}\n{'-' * len(deck)}\n\n{deck_table(decks_by_corner, deck)}\n")
    (folder / "blocks.rst").write_text("\n".join(sections))
    print(f"block figures written to {folder / 'blocks.rst'}")

    for problem in problems:
        print(f"open: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/crossings"))
    except (CrossingError, json.JSONDecodeError) as error:
        sys.exit(f"crossings: {error}")
