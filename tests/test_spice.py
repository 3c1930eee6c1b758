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


def test_a_waiting_run_of_lower_rank_goes_first_and_equal_ranks_take_turns():
    slots = spice.Slots(1, hold=0)
    order, threads = [], []
    slots.acquire()

    def wait(name, rank):
        slots.acquire(rank)
        order.append(name)
        slots.release()

    for name, rank in (("filler", 1), ("chain", 0), ("second filler", 1), ("second chain", 0)):
        threads.append(threading.Thread(target=wait, args=(name, rank)))
        threads[-1].start()
        while len(slots._waiting) < len(threads):
            time.sleep(0.001)
    slots.release()
    for thread in threads:
        thread.join(timeout=5)
    assert order == ["chain", "second chain", "filler", "second filler"]


def test_a_given_back_slot_is_kept_for_its_rank_a_while():
    slots = spice.Slots(1, hold=0.3)
    order = []
    slots.acquire(0)

    def wait(name, rank):
        slots.acquire(rank)
        order.append((name, time.monotonic()))
        slots.release(rank)

    filler = threading.Thread(target=wait, args=("filler", 1))
    filler.start()
    while not slots._waiting:
        time.sleep(0.001)
    given_back = time.monotonic()
    slots.release(0)
    time.sleep(0.1)
    chain = threading.Thread(target=wait, args=("chain", 0))
    chain.start()
    for thread in (chain, filler):
        thread.join(timeout=5)
    assert [name for name, _ in order] == ["chain", "filler"]
    assert order[1][1] - given_back >= 0.3


def test_in_parallel_hands_on_the_rank():
    spice.part("outer", 1)
    try:
        assert spice.in_parallel(lambda _: spice._part.rank, range(3)) == [1, 1, 1]
    finally:
        spice.part("outer", 0)
