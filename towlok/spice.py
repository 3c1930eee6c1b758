"""ngspice runs for the command benches"""

import os
import re
import resource
import subprocess
import time as clock
from pathlib import Path

from towlok import raw

ROOT = Path(__file__).resolve().parent.parent
ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector")


class SimulationError(RuntimeError):
    pass


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def vdd():
    return float(os.environ["SIGNOFF_VDD"])


def temperature():
    return float(os.environ["SIGNOFF_TEMP"])


def corner():
    return os.environ.get("SIGNOFF_CORNER", "")


def header(extra=()):
    """Include lines for the corner's models, the cells and the analog top level."""
    lines = [f'.include "{os.environ["SIGNOFF_HEADER"]}"', *(f'.include "{path}"' for path in extra),
             f'.include "{os.environ["SIGNOFF_NETLIST"]}"', f'.include "{ROOT}/spice/towlok_analog.spice"']
    return "\n".join(lines)


def code_sources(prefix, code, bits=4, supply=None):
    """One DC source for each bit of a control code, at the rail or at 0."""
    level = vdd() if supply is None else supply
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {level if code >> bit & 1 else 0}" for bit in range(bits))


def errors_in(text):
    return [line for line in text.splitlines() if ERROR_LINE.search(line)]


def run(name, deck, where=None):
    """Run one deck in batch mode; return its log text and CPU seconds. Any ngspice error raises."""
    where = Path(where or folder())
    path = where / f"{name}.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=where, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = done.stdout + done.stderr
    (where / f"{name}.log").write_text(text)
    errors = errors_in(text)
    if done.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed in {name}: {errors[:3] or done.returncode}; see {where / (name + '.log')}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return text, cpu


def transient(name, deck, where=None):
    """Run a deck that writes NAME.raw; return its vectors, CPU seconds and wall seconds."""
    where = Path(where or folder())
    started = clock.time()
    _, cpu = run(name, deck, where)
    return raw.transient(where / f"{name}.raw"), cpu, clock.time() - started


def printed(text, names):
    """The figures that a deck echoed as NAME = VALUE; a missing or unparsed one raises."""
    found = {}
    for name in names:
        match = re.search(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not match:
            raise SimulationError(f"the deck printed no {name}")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise SimulationError(f"{name} is not a number: {match.group(1)}") from None
    return found
