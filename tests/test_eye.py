import numpy as np
import pytest

from korspec.eye import eye, speculative_thresholds

UI = 62.5e-12
A = 0.2
BITS = np.random.default_rng(7).integers(0, 2, 96)
INSTANTS = (np.arange(BITS.size) + 0.5) * UI
INNER = slice(2, -2)


def tent_eye(peaks, times):
    """Each bit a tent of height A peaking at its own offset from the centre."""
    index = np.clip((times // UI).astype(int), 0, BITS.size - 1)
    x = times - INSTANTS[index]
    return np.where(BITS[index] == 1, 1, -1) * A * (1 - np.abs(x - peaks[index]) / (UI / 2))


def tent_peaks(early, late):
    peaks = np.random.default_rng(11).choice([early, (early + late) / 2, late], BITS.size) * UI
    for bit in (0, 1):
        chosen = peaks[BITS == bit]
        assert chosen.min() == early * UI and chosen.max() == late * UI
    return peaks


def grid(step, phase):
    return np.arange(phase, BITS.size * UI, step)


def jittered_nrz(levels, shifts, edge, times):
    """NRZ through linear 0-100 % ramps of EDGE, boundary k moved by shifts[k]."""
    wave = np.full(times.shape, levels[0], dtype=float)
    for k in range(1, levels.size):
        boundary = k * UI + shifts[k]
        ramp = np.clip((times - boundary) / edge + 0.5, 0, 1)
        wave += (levels[k] - levels[k - 1]) * ramp
    return wave


def jitter(late, early):
    shifts = np.random.default_rng(13).choice([-early, 0.0, late], BITS.size) * UI
    edges = np.flatnonzero(np.diff(BITS)) + 1
    for direction in (1, -1):
        chosen = shifts[edges[np.diff(BITS)[edges - 1] == direction]]
        assert chosen.max() == late * UI and chosen.min() == -early * UI
    return shifts


@pytest.mark.parametrize("early, late", [(-0.3, 0.4), (-0.4, 0.3), (-0.3, 0.3875)])
def test_tent_eye_between_grid_points(early, late):
    # margin A (1 - |x - peak| / 0.5 UI): read at x = 0, closed where the farthest peak is 0.5 UI away
    peaks = tent_peaks(early, late)
    times = grid(UI / 23, 0.37 * UI / 23)
    found = eye(times, tent_eye(peaks, times), UI, INSTANTS[INNER], BITS[INNER])
    assert found.height == pytest.approx(2 * A * (1 - max(-early, late) / 0.5), abs=1e-4)
    assert found.left == pytest.approx(late - 0.5, abs=1e-3)
    assert found.right == pytest.approx(early + 0.5, abs=1e-3)
    assert found.width == pytest.approx(1 - (late - early), abs=1e-3)


def test_shifted_instant_lowers_the_eye():
    peaks = tent_peaks(-0.1, 0.1)
    times = grid(UI / 23, 0.0)
    wave = tent_eye(peaks, times)
    centred = eye(times, wave, UI, INSTANTS[INNER], BITS[INNER])
    late = eye(times, wave, UI, INSTANTS[INNER] + 0.2 * UI, BITS[INNER])
    early = eye(times, wave, UI, INSTANTS[INNER] - 0.2 * UI, BITS[INNER])
    assert centred.height == pytest.approx(2 * A * 0.8, abs=1e-4)
    for shifted in (late, early):
        assert shifted.height == pytest.approx(2 * A * 0.4, abs=1e-4)
        assert shifted.width == pytest.approx(centred.width, abs=1e-3)
    assert late.right == pytest.approx(centred.right - 0.2, abs=1e-3)
    assert early.left == pytest.approx(centred.left + 0.2, abs=1e-3)
    closed = eye(times, wave, UI, INSTANTS[INNER] + 0.45 * UI, BITS[INNER])
    assert closed.height < 0 and closed.width == 0.0


def test_tent_eye_tells_030_from_03125():
    peaks = tent_peaks(-0.35, 0.35)
    times = grid(UI / 19, 0.11 * UI)
    found = eye(times, tent_eye(peaks, times), UI, INSTANTS[INNER], BITS[INNER])
    assert abs(found.width - 0.30) < 2e-3
    assert abs(found.width - 0.3125) > 1e-2


def test_sixteen_samples_a_ui():
    levels = np.where(BITS == 1, A, -A)
    times = grid(UI / 16, 0.29 * UI / 16)
    wave = jittered_nrz(levels, jitter(0.35, 0.35), 10e-12, times)
    found = eye(times, wave, UI, INSTANTS[INNER], BITS[INNER])
    assert found.width == pytest.approx(0.30, abs=1e-6)
    assert found.height == pytest.approx(2 * A, abs=1e-9)


def test_non_uniform_sampling():
    peaks = tent_peaks(-0.3, 0.4)
    times = np.sort(np.random.default_rng(5).uniform(0, BITS.size * UI, 6000))
    times = times[np.diff(times, prepend=-1) > 0]
    found = eye(times, tent_eye(peaks, times), UI, INSTANTS[INNER], BITS[INNER])
    assert found.width == pytest.approx(0.3, abs=2e-3)
    assert found.height == pytest.approx(2 * A * 0.2, abs=2e-3)


def test_order_of_bits_does_not_matter():
    peaks = tent_peaks(-0.3, 0.4)
    times = grid(UI / 23, 0.0)
    wave = tent_eye(peaks, times)
    order = np.random.default_rng(3).permutation(np.arange(2, BITS.size - 2))
    forward = eye(times, wave, UI, INSTANTS[INNER], BITS[INNER])
    shuffled = eye(times, wave, UI, INSTANTS[order], BITS[order])
    assert shuffled.width == pytest.approx(forward.width, abs=1e-9)
    assert shuffled.height == pytest.approx(forward.height, abs=1e-12)


@pytest.mark.parametrize("late, early", [(0.40, 0.30), (0.30, 0.40), (0.35, 0.3375)])
def test_jittered_nrz_width(late, early):
    # latest edge closes the left side, earliest the right: width 1 - late - early
    levels = np.where(BITS == 1, A, -A)
    times = grid(UI / 29, 0.21 * UI / 29)
    found = eye(times, jittered_nrz(levels, jitter(late, early), 8e-12, times), UI,
                INSTANTS[INNER], BITS[INNER])
    assert found.left == pytest.approx(-0.5 + late, abs=1e-3)
    assert found.right == pytest.approx(0.5 - early, abs=1e-3)
    assert found.width == pytest.approx(1 - late - early, abs=1e-3)
    assert found.height == pytest.approx(2 * A, abs=1e-9)


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_offset_threshold_lowers_the_eye(offset):
    levels = np.where(BITS == 1, A, -A)
    times = grid(UI / 17, 0.0)
    wave = jittered_nrz(levels, np.zeros(BITS.size), 15e-12, times)
    found = eye(times, wave, UI, INSTANTS[INNER], BITS[INNER], offset)
    assert found.height == pytest.approx(2 * (A - 0.05), abs=1e-9)
    assert found.upper == pytest.approx(A - offset, abs=1e-9)
    assert found.lower == pytest.approx(-A - offset, abs=1e-9)
    # 15 ps ramps: each crossing of the narrowed level moves 15 ps x 0.05 / 0.4 inwards
    assert found.width == pytest.approx(1 - 2 * 15e-12 * 0.05 / (2 * A) / UI, abs=1e-6)


def test_threshold_outside_the_eye_closes_it():
    levels = np.where(BITS == 1, A, -A)
    times = grid(UI / 17, 0.0)
    wave = jittered_nrz(levels, np.zeros(BITS.size), 15e-12, times)
    found = eye(times, wave, UI, INSTANTS[INNER], BITS[INNER], 0.3)
    assert found.height == pytest.approx(2 * (A - 0.3), abs=1e-9)
    assert found.width == 0.0


@pytest.mark.parametrize("sign, height", [(1, 2 * A), (0, 2 * A - 2 * 0.05), (-1, 2 * A - 4 * 0.05)])
def test_speculative_threshold_height(sign, height):
    h1 = 0.05
    symbols = np.where(BITS == 1, 1.0, -1.0)
    levels = A * symbols + h1 * np.concatenate(([-1.0], symbols[:-1]))
    times = grid(UI / 17, 0.3 * UI / 17)
    wave = jittered_nrz(levels, np.zeros(BITS.size), 15e-12, times)
    thresholds = sign * speculative_thresholds(BITS, h1, previous=0)
    found = eye(times, wave, UI, INSTANTS[INNER], BITS[INNER], thresholds[INNER])
    assert found.height == pytest.approx(height, abs=1e-9)
    assert found.upper == pytest.approx(height / 2, abs=1e-9)
    assert found.lower == pytest.approx(-height / 2, abs=1e-9)


def test_speculative_thresholds():
    assert speculative_thresholds([1, 0, 0, 1], 0.03, previous=1).tolist() == [0.03, 0.03, -0.03, -0.03]


def test_closed_eye():
    symbols = np.where(BITS == 1, 1.0, -1.0)
    levels = A * symbols + 0.25 * np.concatenate(([-1.0], symbols[:-1]))
    times = grid(UI / 17, 0.0)
    wave = jittered_nrz(levels, np.zeros(BITS.size), 15e-12, times)
    found = eye(times, wave, UI, INSTANTS[INNER], BITS[INNER])
    assert found.height == pytest.approx(2 * A - 0.5, abs=1e-9)
    assert found.width == 0.0
    unrelated = np.random.default_rng(17).integers(0, 2, BITS.size - 4)
    found = eye(times, wave, UI, INSTANTS[INNER], unrelated)
    assert found.height < -0.1 and found.width == 0.0


def test_open_at_end_of_search():
    peaks = tent_peaks(-0.1, 0.1)
    times = grid(UI / 23, 0.0)
    with pytest.raises(ValueError, match="widen"):
        eye(times, tent_eye(peaks, times), UI, INSTANTS[INNER], BITS[INNER], span=0.3)


def test_bad_input():
    times = grid(UI / 23, 0.0)
    wave = np.sin(times / UI)
    inner, bits = INSTANTS[INNER], BITS[INNER]
    with pytest.raises(ValueError):
        eye([], [], UI, inner, bits)
    with pytest.raises(ValueError):
        eye(times, wave[:-1], UI, inner, bits)
    with pytest.raises(ValueError):
        eye(times, wave, UI, inner, bits[:-1])
    with pytest.raises(ValueError):
        eye(times, np.where(times > 5 * UI, np.nan, wave), UI, inner, bits)
    with pytest.raises(ValueError):
        eye(times, wave, UI, inner, bits, np.full(bits.size, np.nan))
    with pytest.raises(ValueError):
        eye(times[::-1], wave, UI, inner, bits)
    with pytest.raises(ValueError):
        eye(times, wave, UI, inner, np.ones(bits.size))
    with pytest.raises(ValueError):
        eye(times, wave, UI, inner, bits * 2)
    with pytest.raises(ValueError):
        eye(times, wave, UI, INSTANTS, BITS)
