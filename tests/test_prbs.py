import numpy as np
import pytest

from korspec.prbs import TAPS, h1_stress, prbs, prbs7, prbs31


def period(sequence):
    for candidate in range(1, sequence.size // 2 + 1):
        if np.array_equal(sequence[candidate:], sequence[:-candidate]):
            return candidate
    return None


@pytest.mark.parametrize("order", [7, 9, 15])
def test_period(order):
    sequence = prbs(order, 2 ** (order + 1))
    assert period(sequence) == 2 ** order - 1


@pytest.mark.parametrize("order", [7, 9, 15])
def test_balance(order):
    sequence = prbs(order, 2 ** order - 1)
    assert sequence.sum() == 2 ** (order - 1)


def test_prbs7_first_bits():
    # seed 0x7f: six zeros, then the well-known PRBS7 start
    assert "".join(map(str, prbs7(28))) == "0000001000001100001010001111"
    assert "".join(map(str, prbs7(12, seed=1))) == "000001100001"


@pytest.mark.parametrize("order", [7, 9, 15, 31])
def test_recurrence(order):
    sequence = prbs(order, 400, seed=0x5A)
    tap = TAPS[order]
    k = np.arange(order, sequence.size)
    assert np.array_equal(sequence[k], sequence[k - order] ^ sequence[k - tap])


def test_seed_moves_the_phase():
    long = prbs7(254)
    shifted = prbs7(127, seed=0b0000011)
    assert any(np.array_equal(long[n:n + 127], shifted) for n in range(127))
    assert not np.array_equal(prbs7(127), shifted)


def test_prbs31_not_short():
    assert period(prbs31(4000)) is None


@pytest.mark.parametrize("order, seed", [(7, 0), (7, 128), (7, -1), (8, 1), (31, 0)])
def test_bad_order_or_seed(order, seed):
    with pytest.raises(ValueError):
        prbs(order, 10, seed)


def test_h1_stress():
    segment = h1_stress(run=5, toggles=3)
    assert segment[:6].tolist() == [0, 0, 0, 0, 0, 1]
    assert segment[6:13].tolist() == [1, 1, 1, 1, 1, 0, 0]
    assert np.count_nonzero(np.diff(segment) != 0) >= 8
    with pytest.raises(ValueError):
        h1_stress(run=0)
