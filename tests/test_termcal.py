"""Tests of the termination search that the term bench applies to term_cal's comparator."""
import pytest

from korspec import termcal


def comparator(crossing):
    """1 (replica above target) below CROSSING, 0 from it on."""
    return {c: 1 if c < crossing else 0 for c in range(32)}


@pytest.mark.parametrize("crossing", [1, 2, 15, 16, 17, 22, 31])
def test_search_stops_at_the_last_code_above_target(crossing):
    code, failed = termcal.search(comparator(crossing))
    assert code == crossing - 1 and not failed


def test_search_visits_bits_most_significant_first():
    # trials 16, 8, 12, 10, 9: the codes above 16 that read 1 are never tried
    cmp = {c: 1 if c in (8, 9, 24, 25, 26, 27) else 0 for c in range(32)}
    assert termcal.search(cmp) == (9, False)


def test_search_fails_at_either_end():
    assert termcal.search(comparator(32)) == (31, True)
    assert termcal.search(comparator(0)) == (0, True)
    # code 0 reading 1 is a sound result: the replica is above target only there
    assert termcal.search(comparator(1)) == (0, False)


def test_steps_counts_every_change():
    assert termcal.steps(comparator(16)) == [16]
    cmp = comparator(16)
    cmp[20] = 1
    assert termcal.steps(cmp) == [16, 20, 21]


def test_logic_levels_read_both_levels():
    volts = {c: 1.2 if c < 10 else 0.0 for c in range(32)}
    levels = termcal.logic_levels(volts, 1.2)
    assert levels[9] == 1 and levels[10] == 0


def test_logic_levels_reject_a_middle_level():
    volts = {c: 1.2 if c < 10 else 0.0 for c in range(32)}
    volts[10] = 0.6
    with pytest.raises(termcal.CalibrationError, match="code 10"):
        termcal.logic_levels(volts, 1.2)


def test_logic_levels_reject_a_missing_code():
    volts = {c: 0.0 for c in range(31)}
    with pytest.raises(termcal.CalibrationError, match="31 of 32"):
        termcal.logic_levels(volts, 1.2)
