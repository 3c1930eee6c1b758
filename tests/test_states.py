"""Join time of div8 on fb samples with known answers."""

import pytest

from towlok import states

COUNT = [1, 1, 1, 1, 0, 0, 0, 0]
SECOND_CYCLE = [0, 1, 1, 0, 1, 0, 0, 1]


def repeat(pattern, length):
    return [pattern[index % len(pattern)] for index in range(length)]


def log_text(sequences, skip=(), starts=None, kind="state"):
    lines = ["div8_states: 16 starting states"]
    for state, sequence in sequences.items():
        if state in skip:
            continue
        levels = " ".join("1.0001" if bit else "-2.1E-06" for bit in sequence)
        lines.append(f"{kind} {state} stored 0 0 0 0 fb {levels}")
    if starts is not None:
        lines.append(log_text(starts, kind="start"))
    return "\n".join(lines)


def start_text(starts):
    """Log with every state on the count and the given starts; fb sits at half the supply before the first edge."""
    lines = log_text({state: repeat(COUNT, 33) for state in range(16)}, starts=starts).split("\n")
    lines = [line.replace("fb -2.1E-06", "fb 0.5").replace("fb 1.0001", "fb 0.5")
             if line.startswith("start") else line for line in lines]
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


def test_start_on_the_count_joins_at_its_first_edge():
    starts = {0: [0] + repeat(COUNT, 32), 1: [1] + repeat([0, 0, 1, 1, 1, 1, 0, 0], 32)}
    joins, worst = states.start_joins(start_text(starts))
    assert joins == {0: 1, 1: 1} and worst == 1


def test_start_left_in_the_second_cycle_fails_the_row():
    starts = {0: [0] + repeat(SECOND_CYCLE, 32), 1: [0] + repeat(COUNT, 32)}
    joins, worst = states.start_joins(start_text(starts))
    assert joins[0] == worst == 33
    assert joins[1] == 1
    assert states.join_cycles(start_text(starts))[1] == 0


def test_worst_start_is_found_in_either_order():
    late = [0] + [1, 0, 1, 0, 1] + repeat(COUNT, 27)
    for late_start, other in ((0, 1), (1, 0)):
        starts = {late_start: late, other: [0] + repeat(COUNT, 32)}
        joins, worst = states.start_joins(start_text(starts))
        assert worst == joins[late_start] == 6
        assert joins[other] == 1


def test_states_do_not_count_as_starts():
    with pytest.raises(states.StatesError):
        states.start_joins(log_text({state: repeat(COUNT, 33) for state in range(16)}))


def test_missing_start_fails():
    with pytest.raises(states.StatesError):
        states.start_joins(start_text({0: [0] + repeat(COUNT, 32)}))


def test_undecided_start_after_its_first_edge_fails():
    text = start_text({0: [0] + repeat(COUNT, 32), 1: [0] + repeat(COUNT, 32)})
    text = text.replace("fb 0.5 1.0001", "fb 0.5 0.5", 1)
    with pytest.raises(states.StatesError):
        states.start_joins(text)
