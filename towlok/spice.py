"""ngspice runs for the command benches"""

import heapq
import itertools
import os
import re
import resource
import subprocess
import sys
import threading
import time as clock
from concurrent.futures import ThreadPoolExecutor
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


# Runs side by side
# ngspice processes of one bench are held to JOBS at once, each with its own CPU time
JOBS = int(os.environ.get("TOWLOK_JOBS", "3"))
_ledger_lock = threading.Lock()
_part = threading.local()
ledger = []


class Slots:
    """At most count holders at once. A waiting run of a lower rank goes first, equal ranks in turn.

    A slot given back stays kept for runs of the same rank or lower for hold seconds, because the next run
    of a chain asks a moment after the last one ends and would otherwise lose the slot to a waiting run of
    a higher rank.
    """

    def __init__(self, count, hold=2.0):
        self._free = count
        self._hold = hold
        self._kept = []
        self._waiting = []
        self._turns = itertools.count()
        self._changed = threading.Condition()

    def acquire(self, rank=0):
        ticket = (rank, next(self._turns))
        with self._changed:
            heapq.heappush(self._waiting, ticket)
            while True:
                now = clock.monotonic()
                self._kept = [(until, kept) for until, kept in self._kept if until > now]
                if self._waiting[0] == ticket and self._take(rank):
                    break
                self._changed.wait(min((until - now for until, _ in self._kept), default=None))
            heapq.heappop(self._waiting)
            self._changed.notify_all()

    def _take(self, rank):
        for index, (_, kept) in enumerate(self._kept):
            if rank <= kept:
                del self._kept[index]
                self._free -= 1
                return True
        if self._free > len(self._kept):
            self._free -= 1
            return True
        return False

    def release(self, rank=0):
        with self._changed:
            self._free += 1
            if self._hold > 0:
                self._kept.append((clock.monotonic() + self._hold, rank))
            self._changed.notify_all()

    def __enter__(self):
        self.acquire(getattr(_part, "rank", 0))
        return self

    def __exit__(self, *exception):
        self.release(getattr(_part, "rank", 0))


_slots = Slots(JOBS)


def part(name, rank=None):
    """Name the part of a bench that this thread's runs belong to, and optionally their rank.

    When the slots are full, a waiting run of a lower rank starts first; a thread's rank is 0 unless set.
    """
    _part.name = name
    if rank is not None:
        _part.rank = rank


def launch(name, deck, where=None):
    """Run one deck in batch mode in a free slot; return its log text and the CPU seconds of that ngspice alone.

    Threads may call it side by side. Each run is added to ledger as (part, name, CPU s, wall s).
    Any ngspice error raises.
    """
    where = Path(where or folder())
    path = where / f"{name}.sp"
    path.write_text(deck)
    with _slots:
        started = clock.time()
        # Keep stderr apart, because its unbuffered notes can land inside a line printed on stdout
        with open(where / f"{name}.log", "w") as log, open(where / f"{name}.err", "w") as notes:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=where, stdout=log, stderr=notes,
                                       stdin=subprocess.DEVNULL)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        wall = clock.time() - started
    cpu = usage.ru_utime + usage.ru_stime
    with _ledger_lock:
        ledger.append((getattr(_part, "name", ""), name, cpu, wall))
    text = (where / f"{name}.log").read_text() + (where / f"{name}.err").read_text()
    errors = errors_in(text)
    if process.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed in {name}: {errors[:3] or process.returncode}; see {where / (name + '.log')}")
    return text, cpu


def launch_transient(name, deck, where=None):
    """launch for a deck that writes NAME.raw; return its vectors, CPU seconds and wall seconds."""
    where = Path(where or folder())
    started = clock.time()
    _, cpu = launch(name, deck, where)
    return raw.transient(where / f"{name}.raw"), cpu, clock.time() - started


def ledger_by_part():
    """{part: (runs, CPU s, wall s of the runs added up)} from the ledger."""
    totals = {}
    with _ledger_lock:
        for name, _, cpu, wall in ledger:
            runs, cpu_sum, wall_sum = totals.get(name, (0, 0.0, 0.0))
            totals[name] = (runs + 1, cpu_sum + cpu, wall_sum + wall)
    return totals


def ledger_lines():
    """A line for each part of the ledger: its ngspice runs, CPU seconds and wall minutes."""
    return [f"{name}: {runs} ngspice runs, {cpu:.0f} s CPU, {wall / 60:.1f} min"
            for name, (runs, cpu, wall) in ledger_by_part().items()]


def children_cpu_s():
    """CPU seconds of every child process that has ended, the ngspice runs of the whole bench among them."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def in_parallel(function, items):
    """function(item) for every item, each in its own thread under this thread's part name and rank; the results
    in order."""
    name, rank = getattr(_part, "name", ""), getattr(_part, "rank", 0)

    def named(item):
        part(name, rank)
        return function(item)

    items = list(items)
    if len(items) < 2:
        return [function(item) for item in items]
    with ThreadPoolExecutor(len(items)) as pool:
        return list(pool.map(named, items))


def say(text):
    """Print one progress line whole, even with runs reporting from several threads."""
    with _ledger_lock:
        sys.stdout.write(text + "\n")
        sys.stdout.flush()
