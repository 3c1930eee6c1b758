"""ngspice runs side by side"""

import shutil
import threading
import time

import pytest

from towlok import spice

DECK = """* RC step
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
tran 10p 5n
meas tran settled find v(b) at=5n
echo "settled = $&settled"
.endc
.end
"""


@pytest.fixture
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is missing")


def test_launch_returns_the_log_and_books_the_run_under_its_part(tmp_path, ngspice):
    spice.part("rc test")
    text, cpu = spice.launch("rc_step", DECK, where=tmp_path)
    assert spice.printed(text, ["settled"])["settled"] == pytest.approx(1 - 2.718281828 ** -4.5, abs=0.02)
    assert cpu >= 0
    part, name, booked_cpu, wall = spice.ledger[-1]
    assert (part, name, booked_cpu) == ("rc test", "rc_step", cpu)
    assert wall > 0
    assert spice.ledger_by_part()["rc test"][0] >= 1


def test_launch_fails_on_an_ngspice_error(tmp_path, ngspice):
    with pytest.raises(spice.SimulationError):
        spice.launch("broken", DECK.replace("r1 a b 1k", "r1 a b {undefined_parameter}"), where=tmp_path)


def test_in_parallel_keeps_order_part_and_the_slot_limit():
    spice.part("outer")
    busy, most, lock = [0], [0], threading.Lock()

    def work(index):
        with spice._slots:
            with lock:
                busy[0] += 1
                most[0] = max(most[0], busy[0])
            time.sleep(0.05)
            with lock:
                busy[0] -= 1
        return index * 10, spice._part.name

    results = spice.in_parallel(work, range(spice.JOBS + 3))
    assert results == [(index * 10, "outer") for index in range(spice.JOBS + 3)]
    assert most[0] == spice.JOBS
