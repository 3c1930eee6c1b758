"""Join time of div8 on fb samples with known answers."""

import pytest

from towlok import states

COUNT = [1, 1, 1, 1, 0, 0, 0, 0]
SECOND_CYCLE = [0, 1, 1, 0, 1, 0, 0, 1]


def repeat(pattern, length):
    return [pattern[index % len(pattern)] for index in range(length)]


def log_text(sequences, skip=()):
    lines = ["div8_states: 16 starting states"]
    for state, sequence in sequences.items():
        if state in skip:
            continue
        levels = " ".join("1.0001" if bit else "-2.1E-06" for bit in sequence)
        lines.append(f"state {state} stored 0 0 0 0 fb {levels}")
    return "\n".join(lines)


def test_count_from_the_start_joins_at_zero():
    assert states.join_cycle(repeat(COUNT, 33)) == 0
    assert states.join_cycle(repeat([0, 0, 1, 1, 1, 1, 0, 0], 33)) == 0


def test_late_join_is_counted_from_the_start():
    sequence = [1, 1, 1] + repeat([0, 0, 0, 1, 1, 1, 1, 0], 30)
    assert states.join_cycle(sequence) == 3


def test_second_cycle_reads_the_whole_run():
    assert states.join_cycle(repeat(SECOND_CYCLE, 33)) == 33


def test_divide_by_four_is_not_a_join():
    assert states.join_cycle(repeat([1, 1, 0, 0], 33)) == 33


def test_too_short_a_tail_is_not_a_join():
    assert states.join_cycle(repeat(SECOND_CYCLE, 20) + repeat(COUNT, 13)) == 33


def test_ring_left_in_its_second_cycle_fails_the_row():
    sequences = {state: repeat(COUNT, 33) for state in range(16)}
    sequences[0] = repeat(SECOND_CYCLE, 33)
    joins, worst = states.join_cycles(log_text(sequences))
    assert joins[0] == worst == 33


def test_worst_state_is_found_in_either_order():
    late = [1, 0, 1, 0, 1, 1] + repeat(COUNT, 27)
    for late_state in (0, 15):
        sequences = {state: repeat(COUNT, 33) for state in range(16)}
        sequences[late_state] = late
        joins, worst = states.join_cycles(log_text(sequences))
        assert worst == joins[late_state] == 6


def test_missing_state_fails():
    sequences = {state: repeat(COUNT, 33) for state in range(16)}
    with pytest.raises(states.StatesError):
        states.join_cycles(log_text(sequences, skip=(7,)))


def test_garbled_sample_fails():
    text = log_text({state: repeat(COUNT, 33) for state in range(16)}).replace("1.0001", "1.0x01", 1)
    with pytest.raises(states.StatesError):
        states.join_cycles(text)


def test_undecided_level_fails():
    text = log_text({state: repeat(COUNT, 33) for state in range(16)}).replace("1.0001", "0.5", 1)
    with pytest.raises(states.StatesError):
        states.join_cycles(text)
