import numpy as np
import pytest

from korspec import fit, prbs


def synthetic(p, x, offset=0.0, noise=0.0, n=400, seed=3):
    a = prbs.prbs7(n, seed=0x5A)
    g = prbs.prbs(9, n, seed=0x1C3)
    sa, sg = 2.0 * a - 1, 2.0 * g - 1
    index = np.arange(12, n - 12)
    y = np.full(index.size, offset)
    for k, v in p.items():
        y += v * sa[index - k]
    for k, v in x.items():
        y += v * sg[index - k]
    y += np.random.default_rng(seed).normal(0, noise, index.size)
    return y, index, a, g


def test_known_pulse_recovered():
    p = {-1: 0.031, 0: 0.24, 1: 0.018, 2: 0.007, 3: -0.011, 4: 0.012}
    x = {0: 0.004, 1: -0.006}
    y, index, a, g = synthetic(p, x, offset=0.002)
    f = fit.pulses(y, index, a, g, pre=1, post=8)
    for k in range(-1, 9):
        assert f.victim[k] == pytest.approx(p.get(k, 0.0), abs=1e-9)
    assert f.aggressor[1] == pytest.approx(-0.006, abs=1e-9)
    assert f.offset == pytest.approx(0.002, abs=1e-9)
    assert f.residual < 1e-9


def test_sign_and_lag_distinguished():
    y, index, a, g = synthetic({0: 0.2, 2: -0.01}, {})
    f = fit.pulses(y, index, a, g)
    assert f.victim[2] == pytest.approx(-0.01, abs=1e-9)
    assert abs(f.victim[1]) < 1e-9 and abs(f.victim[3]) < 1e-9


def test_noise_left_as_residual():
    y, index, a, g = synthetic({0: 0.2, 1: 0.02}, {}, noise=0.005)
    f = fit.pulses(y, index, a, g)
    assert f.residual == pytest.approx(0.005, rel=0.2)
    assert f.victim[1] == pytest.approx(0.02, abs=2e-3)


def test_bad_inputs_fail():
    y, index, a, g = synthetic({0: 0.2}, {})
    with pytest.raises(ValueError):
        fit.pulses(y[:-1], index, a, g)
    with pytest.raises(ValueError):
        fit.pulses(np.where(index == 20, np.nan, y), index, a, g)
    with pytest.raises(ValueError):
        fit.pulses(y, index, np.full(a.size, 2), g)
    with pytest.raises(ValueError):
        fit.pulses(y[:10], index[:10], a, g)
    with pytest.raises(ValueError):
        fit.pulses(y, index, np.zeros(a.size, dtype=int), g)
