"""Tests of the offset trim rule and the trip point read from a slow ramp."""
import pytest

from korspec import offcal


def steps(turn, first=1):
    """One decision a code: FIRST below TURN, the other value from TURN on."""
    return {c: first if c < turn else 1 - first for c in range(-30, 31)}


def test_trim_walks_up_and_keeps_the_code_before_a_tie():
    # ones at code 0, the count turns at code 7: 6 is the last code on the first side
    assert offcal.trim(steps(7), 1, 100) == (6, False)


def test_trim_walks_down():
    # no ones at code 0, ones from code -4 down: -3 is the last code on the first side
    ones = {c: 1 if c <= -4 else 0 for c in range(-30, 31)}
    assert offcal.trim(ones, 1, 100) == (-3, False)


def test_trim_takes_the_code_nearer_half():
    window = 100
    ones = {c: 90 for c in range(-10, 11)}
    ones.update({2: 80, 3: 60, 4: 45, 5: 10})
    assert offcal.trim(ones, window, 100) == (4, False)
    ones[4] = 30
    assert offcal.trim(ones, window, 100) == (3, False)


def test_trim_fails_when_the_count_never_moves():
    ones = {c: 1 for c in range(-5, 6)}
    assert offcal.trim(ones, 1, 5) == (0, True)


def test_trim_reads_no_missing_or_garbled_count():
    with pytest.raises(offcal.TrimError, match="code 3"):
        offcal.trim({0: 1, 1: 1, 2: 1}, 1, 100)
    with pytest.raises(offcal.TrimError, match="outside"):
        offcal.trim({0: 1, 1: 5}, 1, 100)


def test_trip_is_the_midpoint_of_the_turn_both_ways():
    inputs = [-3.0, -2.0, -1.0, 0.0, 1.0, 2.0]
    assert offcal.trip(inputs, [0, 0, 0, 1, 1, 1]) == pytest.approx(-0.5)
    assert offcal.trip(inputs, [1, 1, 1, 1, 0, 0]) == pytest.approx(0.5)
    assert offcal.trip(inputs[::-1], [0, 0, 1, 1, 1, 1]) == pytest.approx(0.5)


def test_trip_rejects_no_turn_or_two_turns():
    with pytest.raises(offcal.TrimError, match="0 times"):
        offcal.trip([0.0, 1.0, 2.0], [1, 1, 1])
    with pytest.raises(offcal.TrimError, match="2 times"):
        offcal.trip([0.0, 1.0, 2.0, 3.0], [0, 1, 0, 0])
    with pytest.raises(offcal.TrimError, match="0 or 1"):
        offcal.trip([0.0, 1.0], [0, 2])


def test_bracket_follows_the_rule_direction_both_ways():
    seen = {c: 1 if c < 20 else 0 for c in range(-96, 97, 8)}
    assert offcal.bracket(seen, 8) == (16, 24)
    seen = {c: 1 if c <= -30 else 0 for c in range(-96, 97, 8)}
    assert offcal.bracket(seen, 8) == (-24, -32)


def test_bracket_rejects_no_turn_and_missing_code_zero():
    with pytest.raises(offcal.TrimError, match="does not turn"):
        offcal.bracket({c: 1 for c in range(-96, 97, 8)}, 8)
    with pytest.raises(offcal.TrimError, match="code 0"):
        offcal.bracket({8: 1, 16: 0}, 8)
