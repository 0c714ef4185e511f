import numpy as np
import pytest

from korspec.bits import compare, sample
from korspec.prbs import prbs7

SENT = np.tile(prbs7(127), 4)
ORDER = [0, 2, 4, 6, 1, 3, 5, 7]


def demux(start, rotation, count=12):
    return [SENT[start + (p + rotation) % 8 + 8 * np.arange(count)].copy() for p in ORDER]


def test_sample():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([-1.0, 1.0, -1.0, 1.0])
    assert sample(t, v, [0.25, 0.75, 1.6, 2.6]).tolist() == [0, 1, 0, 1]
    assert sample(t, v, [0.75, 0.75], threshold=[0.0, 0.6]).tolist() == [1, 0]
    assert sample(t, -v, [0.75]).tolist() == [0]


@pytest.mark.parametrize("t, v, instants", [
    ([0.0, 1.0], [0.0, 1.0], [1.5]),
    ([0.0, 1.0], [0.0, np.nan], [0.5]),
    ([0.0, 1.0], [0.0, 1.0, 2.0], [0.5]),
    ([0.0, 1.0], [0.0, 1.0], []),
    ([1.0, 0.0], [0.0, 1.0], [0.5]),
])
def test_sample_rejects(t, v, instants):
    with pytest.raises(ValueError):
        sample(t, v, instants)


def test_single_line_latency():
    found = compare(SENT, SENT[5:65], window=64)
    assert found.aligned and found.start == 5 and found.errors == 0 and found.bits == 60


def test_single_line_errors_counted():
    received = SENT[40:100].copy()
    received[[3, 17, 50]] ^= 1
    found = compare(SENT, received, window=64)
    assert found.aligned and found.start == 40 and found.errors == 3


@pytest.mark.parametrize("flip_first", [True, False])
def test_best_fit_in_both_orders(flip_first):
    pattern = prbs7(60, seed=0x35)
    flipped = pattern.copy()
    flipped[10] ^= 1
    sent = np.concatenate((flipped, pattern) if flip_first else (pattern, flipped))
    found = compare(sent, pattern, window=61)
    assert found.errors == 0
    assert found.start == (60 if flip_first else 0)


def test_no_fit_is_a_failure():
    received = np.random.default_rng(3).integers(0, 2, 60)
    found = compare(SENT, received, window=127)
    assert not found.aligned
    assert found.errors == found.bits == 60
    assert found.best_errors > 3


@pytest.mark.parametrize("start, rotation", [(17, 3), (0, 0), (100, 7)])
def test_demux_lines(start, rotation):
    found = compare(SENT, demux(start, rotation), stride=8, order=ORDER, window=127)
    assert found.aligned and found.errors == 0 and found.bits == 96
    assert (found.start, found.rotation) == (start, rotation)


def test_demux_line_errors():
    lines = demux(17, 3)
    lines[5][[2, 9]] ^= 1
    found = compare(SENT, lines, stride=8, order=ORDER, window=127)
    assert found.aligned and found.errors == 2 and found.line_errors[5] == 2
    assert sum(found.line_errors) == 2


def test_swapped_lines_fail():
    lines = demux(17, 3)
    lines[1], lines[2] = lines[2], lines[1]
    found = compare(SENT, lines, stride=8, order=ORDER, window=127)
    assert not found.aligned and found.errors == found.bits


def test_stuck_line_fails():
    lines = demux(17, 3)
    lines[4][:] = 0
    found = compare(SENT, lines, stride=8, order=ORDER, window=127)
    assert not found.aligned and found.errors == found.bits


def test_same_count_for_every_candidate():
    found = compare(SENT[:100], SENT[10:60], window=20)
    assert found.bits == 50
    found = compare(SENT[:100], SENT[10:95], window=20)
    assert found.bits == 81 and found.start == 10


@pytest.mark.parametrize("kwargs", [
    dict(sent=[], lines=[0, 1]),
    dict(sent=[0, 1, 2], lines=[0, 1]),
    dict(sent=[0, 1, 1], lines=[]),
    dict(sent=[0, 1, 1], lines=[[0, 1], [1, 0]], stride=2, order=[0, 0]),
    dict(sent=[0, 1, 1], lines=[[0, 1], [1, 0]], stride=2, order=[0, 2]),
    dict(sent=[0, 1, 1], lines=[0, 1], window=0),
    dict(sent=[0, 1, 1], lines=[0, 1], window=5),
])
def test_compare_rejects(kwargs):
    with pytest.raises(ValueError):
        compare(**kwargs)


def test_fixed_order_takes_no_rotation():
    lines = demux(17, 3)
    found = compare(SENT, lines, stride=8, order=ORDER, window=127, rotate=False)
    assert not found.aligned
    found = compare(SENT, demux(17, 0), stride=8, order=ORDER, window=127, rotate=False)
    assert found.aligned and found.errors == 0 and (found.start, found.rotation) == (17, 0)
