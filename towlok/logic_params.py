"""Timing constants of the logic, read from its RTL package"""

import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "rtl/towlok_pkg.sv"

DECLARATION = re.compile(r"^\s*localparam\s+int\b")
ENTRY = re.compile(r"^\s*localparam\s+int\s+([A-Z][A-Z0-9_]*)\s*=\s*(-?\d+)\s*;\s*(//.*)?$")


class LogicParamsError(ValueError):
    pass


def parse(text):
    """{NAME: value} from every `localparam int NAME = VALUE;` line; any other form of such a line raises."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not DECLARATION.match(line):
            continue
        entry = ENTRY.match(line)
        if not entry:
            raise LogicParamsError(f"line {number} is not 'localparam int NAME = integer;': {line.strip()!r}")
        name, value = entry.group(1), int(entry.group(2))
        if name in values:
            raise LogicParamsError(f"line {number} declares {name} a second time")
        values[name] = value
    if not values:
        raise LogicParamsError("no 'localparam int' line found")
    return values


def read(path=PACKAGE):
    return parse(Path(path).read_text())
