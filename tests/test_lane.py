"""Tests of the lane bench's own measurement and set-up code."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("lane", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)


def test_crossings_interpolate_between_samples():
    t = np.linspace(0, 1e-9, 101)
    v = np.sin(2 * np.pi * 3e9 * t + 0.3)
    rising = lane.crossings(t, v, rising=True)
    falling = lane.crossings(t, v, rising=False)
    period = 1 / 3e9
    expected_rise = (2 * np.pi - 0.3) / (2 * np.pi) * period
    expected_fall = (np.pi - 0.3) / (2 * np.pi) * period
    assert rising[0] == pytest.approx(expected_rise, abs=2e-13)
    assert falling[0] == pytest.approx(expected_fall, abs=2e-13)
    assert rising.size == 3 and falling.size == 3


def test_crossings_tell_edges_apart():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([-1.0, 1.0, 1.0, -3.0])
    assert lane.crossings(t, v, rising=True) == pytest.approx([0.5])
    assert lane.crossings(t, v, rising=False) == pytest.approx([2.25])


def test_signed_code_is_sign_magnitude():
    word, clamped = lane.signed_code(-0.014, 1e-3, 63, 6)
    assert word == [0, 1, 1, 1, 0, 0, 1] and not clamped
    word, clamped = lane.signed_code(0.009, 2e-3, 100, 8)
    assert word[:8] == [0, 0, 1, 0, 0, 0, 0, 0] and word[8] == 0


def test_signed_code_clamps():
    word, clamped = lane.signed_code(0.5, 1e-3, 63, 6)
    assert clamped and word == [1, 1, 1, 1, 1, 1, 0]


def test_code_levels_drive_every_slice_code_pin():
    codes = dict(term=22, boost=4, thr_ep=9, thr_en=-9, thr_op=9, thr_on=-9, thr_x=9,
                 thr_d=100, tap2=-14, tap3=1, tap4=0)
    levels = lane.code_levels(codes, 1.2)
    assert [levels[f"tcode{i}"] for i in range(5)] == [0, 1.2, 1.2, 0, 1.2]
    assert levels["thr_en8"] == 1.2 and levels["thr_ep8"] == 0
    assert levels["tap2_6"] == 1.2 and levels["tap3_0"] == 1.2
    ports = set(lane.slice_ports())
    missing = [name for name in levels if name not in ports]
    assert not missing


VICTIM = lane.prbs.prbs7(336, seed=lane.PRBS_SEED)
LINE0 = 5


def branch_words(sent, start, words):
    """What the carried CMOS branch would put out: q_j takes place j of each
    eight-bit group of SENT, from START on."""
    return [np.array([sent[start + j + 8 * k] for k in range(words)], dtype=np.uint8)
            for j in range(8)]


def test_branch_passes_at_its_boundary():
    line0_sent = VICTIM[LINE0::8]
    result = lane.compare_branch(line0_sent, branch_words(line0_sent, 4, 3), 4)
    assert result.aligned and result.errors == 0 and result.bits == 24


@pytest.mark.parametrize("boundary", range(1, 8))
def test_branch_off_its_boundary_fails(boundary):
    line0_sent = VICTIM[LINE0::8]
    result = lane.compare_branch(line0_sent, branch_words(line0_sent, 4 + boundary, 3), 4)
    assert result.errors > 0


@pytest.mark.parametrize("boundary", range(8))
def test_branch_diagnosis_finds_the_boundary(boundary):
    line0_sent = VICTIM[LINE0::8]
    result = lane.compare_branch(line0_sent, branch_words(line0_sent, 4 + boundary, 3), 4,
                                 window=8)
    assert result.errors == 0 and result.start == boundary


def test_branch_a_word_late_fails():
    line0_sent = VICTIM[LINE0::8]
    result = lane.compare_branch(line0_sent, branch_words(line0_sent, 4 + 8, 3), 4)
    assert result.errors > 0


def test_branch_counts_a_wrong_bit():
    line0_sent = VICTIM[LINE0::8]
    branch = branch_words(line0_sent, 6, 3)
    branch[5][1] ^= 1
    result = lane.compare_branch(line0_sent, branch, 6)
    assert result.errors == 1 and result.bits == 24


@pytest.mark.parametrize("output", range(8))
@pytest.mark.parametrize("level", [0, 1])
def test_branch_stuck_output_fails(output, level):
    line0_sent = VICTIM[LINE0::8]
    branch = branch_words(line0_sent, 3, 4)
    assert 0 < branch[output].sum() < branch[output].size
    branch[output][:] = level
    assert lane.compare_branch(line0_sent, branch, 3).errors > 0


@pytest.mark.parametrize("first, second", [(2, 5), (5, 2), (0, 7)])
def test_branch_swapped_outputs_fail(first, second):
    line0_sent = VICTIM[LINE0::8]
    branch = branch_words(line0_sent, 3, 3)
    branch[first], branch[second] = branch[second], branch[first]
    assert lane.compare_branch(line0_sent, branch, 3).errors > 0


@pytest.mark.parametrize("position", range(1, 8))
def test_branch_on_another_line_fails(position):
    line0_sent = VICTIM[LINE0::8]
    other = VICTIM[LINE0 + position::8]
    result = lane.compare_branch(line0_sent, branch_words(other, 6, 3), 6)
    assert result.errors > 0


def test_branch_refuses_words_outside_the_sent_bits():
    line0_sent = VICTIM[LINE0::8]
    with pytest.raises(lane.LaneError):
        lane.compare_branch(line0_sent, branch_words(line0_sent, 0, 3), -1)
    with pytest.raises(lane.LaneError):
        lane.compare_branch(line0_sent[:30], branch_words(line0_sent, 6, 3), 7)
    branch = branch_words(line0_sent, 6, 3)
    branch[2][0] = 2
    with pytest.raises(ValueError):
        lane.compare_branch(line0_sent, branch, 6)


# launches every 0.5 ns, the reset's release between the 3rd and the 4th
LAUNCHES = 0.1e-9 + lane.LINE_BIT * np.arange(40)
RELEASE = 1.3e-9
EDGES = 5.05e-9 + 4e-9 * np.arange(4)


def test_branch_schedule_counts_from_the_release():
    # the first launch after 1.3 ns is index 3, and word k ends at launch
    # 3 + 8k + WORD_LAST, so word 0 reaches back before the run's first launch
    earliest, reads = lane.branch_schedule(LAUNCHES, EDGES, RELEASE, 0, 30e-9)
    assert earliest == 3 + 8 + lane.WORD_LAST - 7
    assert np.allclose(reads, EDGES[1:] + lane.WORD_READ)
    earliest, reads = lane.branch_schedule(LAUNCHES, EDGES, RELEASE, earliest + 1, 30e-9)
    assert earliest == 3 + 16 + lane.WORD_LAST - 7
    assert np.allclose(reads, EDGES[2:] + lane.WORD_READ)


def test_branch_schedule_moves_with_the_release():
    early, _ = lane.branch_schedule(LAUNCHES, EDGES, 0.9e-9, 0, 30e-9)
    late, _ = lane.branch_schedule(LAUNCHES, EDGES, 1.7e-9, 0, 30e-9)
    assert (early, late) == (2 + 8 + lane.WORD_LAST - 7, 4 + 8 + lane.WORD_LAST - 7)


def test_branch_schedule_drops_words_read_after_the_run():
    last = EDGES[2] + lane.WORD_READ - 10e-12
    _, reads = lane.branch_schedule(LAUNCHES, EDGES, RELEASE, 0, last)
    assert np.allclose(reads, EDGES[1:2] + lane.WORD_READ)
    last = EDGES[1] + lane.WORD_READ - 10e-12
    earliest, reads = lane.branch_schedule(LAUNCHES, EDGES, RELEASE, 0, last)
    assert earliest == -1 and reads.size == 0


def test_branch_schedule_ignores_edges_before_the_release():
    edges = np.concatenate([[0.5e-9, 1.0e-9], EDGES])
    assert lane.branch_schedule(LAUNCHES, edges, RELEASE, 4, 18e-9)[0] == \
        lane.branch_schedule(LAUNCHES, EDGES, RELEASE, 4, 18e-9)[0]


def test_branch_schedule_refuses_a_word_past_the_last_launch():
    with pytest.raises(lane.LaneError, match="after the run's last launch"):
        lane.branch_schedule(LAUNCHES[:15], EDGES, RELEASE, 0, 30e-9)


def test_branch_schedule_refuses_a_missing_launch_or_edge():
    with pytest.raises(lane.LaneError, match="not regular"):
        lane.branch_schedule(np.delete(LAUNCHES, 20), EDGES, RELEASE, 4, 18e-9)
    with pytest.raises(lane.LaneError, match="no line 0 launch"):
        lane.branch_schedule(LAUNCHES, EDGES, 30e-9, 4, 40e-9)
    with pytest.raises(lane.LaneError, match="no line 0 launch"):
        lane.branch_schedule(LAUNCHES, EDGES[:0], RELEASE, 4, 18e-9)
    with pytest.raises(ValueError):
        lane.branch_schedule(["x"] * 5, EDGES, RELEASE, 4, 18e-9)


CLOSING = 0.3e-9 + 125e-12 * np.arange(1, 31)


def ideal_latch(t, data, delay):
    """Ideal latch: samples DATA at each closing edge plus DELAY and holds it
    until the next."""
    last = np.searchsorted(CLOSING + delay, t, side="right") - 1
    held = np.interp(CLOSING + delay, t, data)
    return np.where(last >= 0, np.sign(held[np.clip(last, 0, None)]), 1.0)


def sweep(delay, sign=1.0):
    t = np.arange(0, 4.2e-9, 0.5e-12)
    clock = np.cos(2 * np.pi * (t - CLOSING[0]) / 125e-12 + np.pi / 2)
    offsets = np.repeat(np.arange(-7, 8) * 1e-12, 2)
    data = lane.step_points(CLOSING, offsets, 25e-12, 0.12)
    data = np.interp(t, data[:, 0], data[:, 1])
    return lane.aperture_trials(t, data, clock, sign * ideal_latch(t, data, delay))


@pytest.mark.parametrize("delay", [3.3e-12, -2.6e-12])
def test_aperture_of_an_ideal_latch(delay):
    offsets, rising, new = sweep(delay)
    assert offsets.size == 30 and rising.sum() == 15
    for direction in (True, False):
        found, bracket = lane.sampling_offset(offsets[rising == direction], new[rising == direction])
        assert abs(found - delay) <= bracket / 2 + 1e-15 and bracket == pytest.approx(1e-12, abs=1e-14)


def test_aperture_of_a_swapped_output_fails():
    offsets, rising, new = sweep(3.3e-12, sign=-1.0)
    with pytest.raises(lane.LaneError):
        lane.sampling_offset(offsets[rising], new[rising])


@pytest.mark.parametrize("took_new, message", [
    ([True] * 6, "new value at every"),
    ([False] * 6, "old value at every"),
    ([True, True, False, True, False, False], "took the new value at"),
])
def test_sampling_offset_refuses(took_new, message):
    with pytest.raises(lane.LaneError, match=message):
        lane.sampling_offset(np.arange(6) * 1e-12, took_new)


def test_sampling_offset_in_any_order():
    offsets = np.array([4.0, -2.0, 1.0, 3.0, -1.0]) * 1e-12
    found, bracket = lane.sampling_offset(offsets, offsets < 2e-12)
    assert found == pytest.approx(2e-12) and bracket == pytest.approx(2e-12)
    with pytest.raises(lane.LaneError):
        lane.sampling_offset([], [])


def test_aperture_trials_refuse_a_glitch_or_a_dead_clock():
    t = np.arange(0, 1e-9, 0.5e-12)
    clock = np.cos(2 * np.pi * (t - CLOSING[0]) / 125e-12 + np.pi / 2)
    data = np.where((t > CLOSING[1]) & (t < CLOSING[1] + 2e-12), 0.1, -0.1)
    decision = np.ones_like(t)
    with pytest.raises(lane.LaneError, match="two data crossings"):
        lane.aperture_trials(t, data, clock, decision)
    with pytest.raises(lane.LaneError, match="no closing edge"):
        lane.aperture_trials(t, np.where(t > CLOSING[1], 0.1, -0.1), np.ones_like(t), decision)


LATENCY = 0.8e-9
SWING = 0.15


def summer_waves(bits):
    """Both summers carry BITS, bit n centred at START + LATENCY + n UI, with 20 ps
    ramps; the slicer clock closes on the even phase at those centres."""
    t = np.arange(0, lane.START + LATENCY + (bits.size + 2) * lane.UI, 0.5e-12)
    points = lane.pwl.nrz(bits, lane.UI, 20e-12, SWING, -SWING, start=lane.START + LATENCY - lane.UI / 2)
    summer = np.interp(t, points[:, 0], points[:, 1])
    clock = -np.sin(np.pi * (t - lane.START - LATENCY) / lane.UI)
    names = ("sep", "sen", "sop", "son", "cksp", "cksn")
    values = (summer / 2, -summer / 2, summer / 2, -summer / 2, clock / 2, -clock / 2)
    w = {f"v(xrx.{name})": value for name, value in zip(names, values)}
    w["time"] = t
    return t, w


def eyes_of(aperture, h1_code=0):
    bits = VICTIM[:120]
    t, w = summer_waves(bits)
    codes = dict(thr_ep=h1_code, thr_en=-h1_code, thr_op=h1_code, thr_on=-h1_code)
    first = lane.START + 32 * lane.UI + LATENCY
    return lane.summer_eyes(t, w, bits, codes, LATENCY, aperture, first, t[-1] - 0.2e-9)


def test_summer_eyes_at_the_sampling_instant():
    for phase, found in eyes_of(0.0).items():
        assert found["eye"].height == pytest.approx(2 * SWING, abs=1e-9)
        assert found["eye"].width == pytest.approx(1.0, abs=1e-6)
        y, index = found["samples"]
        assert (np.sign(y) == 2 * VICTIM[index] - 1.0).all()
        assert (index % 2 == (0 if phase == "se" else 1)).all()


def test_summer_eyes_fall_with_a_late_instant():
    # 25 ps late is 3.75 ps into a 20 ps ramp: 0.625 of the level is left
    for found in eyes_of(25e-12).values():
        assert found["eye"].height == pytest.approx(2 * 0.625 * SWING, abs=1e-6)
        assert found["eye"].left == pytest.approx(-0.9, abs=1e-6)
        assert found["eye"].right == pytest.approx(0.1, abs=1e-6)
    for found in eyes_of(lane.UI / 2).values():
        assert found["eye"].height <= 0 and found["eye"].width == 0


def test_summer_eyes_against_the_selected_threshold():
    # this waveform has no first post-cursor, so +-50 mV thresholds cost 50 mV a side
    for found in eyes_of(0.0, h1_code=25).values():
        assert found["eye"].height == pytest.approx(2 * (SWING - 0.05), abs=1e-9)
        assert found["zero"].height == pytest.approx(2 * SWING, abs=1e-9)


def test_summer_eyes_close_with_a_wrong_latency():
    bits = VICTIM[:120]
    t, w = summer_waves(bits)
    codes = dict(thr_ep=0, thr_en=0, thr_op=0, thr_on=0)
    first = lane.START + 32 * lane.UI + LATENCY
    found = lane.summer_eyes(t, w, bits, codes, LATENCY + lane.UI, 0.0, first, t[-1] - 0.2e-9)
    assert all(f["eye"].height < 0 for f in found.values())


def test_fine_steps_cover_each_coarse_bracket():
    # the slicer sees each step 12 ps earlier than its source offset
    offsets = np.arange(-15, 36, 5) * 1e-12
    measured = offsets - 12e-12
    rising = np.arange(offsets.size) % 2 == 0
    took_new = np.where(rising, measured < -4e-12, measured < 1e-12)
    fine = lane.fine_offsets(offsets, measured, rising, took_new)
    assert fine.size == 2 * lane.FINE_STEPS.size
    for direction, crossover in ((0, -4e-12), (1, 1e-12)):
        steps = fine[direction::2] - 12e-12
        assert steps.min() < crossover < steps.max()
        assert np.diff(steps) == pytest.approx(1.3e-12)


def error_case(offset=lane.ERROR_OFFSET, first=10, samples=24, seed=3):
    """Summer E's margin against the error threshold on even bits (odd bits NaN), and
    the error line that decides bit first + 8 k + offset against that threshold."""
    rng = np.random.default_rng(seed)
    margin = np.full(first + offset + 8 * samples + 40, np.nan)
    even = np.arange(0, margin.size, 2)
    margin[even] = rng.choice([-1, 1], even.size) * rng.uniform(0.002, 0.1, even.size)
    line = (margin[first + offset + 8 * np.arange(samples)] > 0).astype(np.uint8)
    return line, margin


def test_error_line_at_its_offset():
    line, margin = error_case()
    found = lane.error_line_check(line, margin, 10)
    assert (found.offset, found.mismatches, found.compared) == (8, 0, 24)
    assert found.ones == int(line.sum()) and abs(found.shift) < 0.01


def test_error_line_off_by_a_bit_or_a_word_fails():
    for offset in (6, 10, 0, 16):
        line, margin = error_case(offset=offset)
        assert lane.error_line_check(line, margin, 10).mismatches > 0
        found = lane.error_line_check(line, margin, 10, offsets=range(-16, 17))
        assert found.offset == offset and found.mismatches == 0


def test_error_line_fits_a_threshold_inside_the_tolerance():
    # the slicer decides 25 mV above the trained threshold: no mismatch, shift read
    line, margin = error_case()
    bits = 18 + 8 * np.arange(24)
    margin[bits] = np.random.default_rng(5).permutation(np.linspace(-0.08, 0.08, 24))
    line = (margin[bits] > 0.025).astype(np.uint8)
    found = lane.error_line_check(line, margin, 10)
    assert found.mismatches == 0
    assert 0.018 < found.shift < 0.032


def test_error_line_against_an_offset_threshold_fails():
    # decided 70 mV away from the trained threshold, beyond the tolerance
    line, margin = error_case()
    bits = 18 + 8 * np.arange(24)
    margin[bits] = np.random.default_rng(7).permutation(np.linspace(-0.1, 0.1, 24))
    for shift in (0.07, -0.07):
        line = (margin[bits] > shift).astype(np.uint8)
        assert lane.error_line_check(line, margin, 10).mismatches > 0


def test_error_line_swapped_fails():
    line, margin = error_case()
    assert lane.error_line_check(1 - line, margin, 10).mismatches >= 8


def test_error_line_stuck_fails_where_a_sample_calls_for_the_other_level():
    line, margin = error_case()
    for level in (0, 1):
        found = lane.error_line_check(np.full(24, level), margin, 10)
        assert found.mismatches > 0


def test_error_line_picks_the_fewer_mismatches_in_either_order():
    # two offsets carry the line, one with one wrong sample far from the threshold;
    # either may come first
    line, margin = error_case()
    for wrong in (-4, 12):
        shifted = margin.copy()
        bits = 10 + wrong + 8 * np.arange(24)
        shifted[bits] = np.where(line == 1, 0.05, -0.05)
        shifted[bits[5]] = -shifted[bits[5]]
        offsets = (wrong, 8) if wrong < 8 else (8, wrong)
        assert lane.error_line_check(line, shifted, 10, offsets=offsets).offset == 8


def test_error_line_fits_skip_offsets_with_fewer_samples():
    # summer E read on bits 0 to 203 only: offsets before -10 lose a sample at the
    # start, offsets past 8 at the end
    line, margin = error_case()
    margin[204:] = np.nan
    fits = lane.error_line_fits(line, margin, 10, range(-16, 17), min_compared=24)
    assert [f.offset for f in fits] == [-10, -8, -6, -4, -2, 0, 2, 4, 6, 8]
    assert all(f.compared == 24 for f in fits)
    assert [f.offset for f in fits if f.mismatches == 0] == [8]
    with pytest.raises(lane.LaneError):
        lane.error_line_check(line, margin, 10, offsets=(10, 12), min_compared=24)


def test_error_line_trip_that_follows_the_previous_decision_fails():
    # a slicer that trips at 15 mV after a one and at 25 mV after a zero: a one at
    # 17 mV and a zero at 22 mV fit no single threshold
    line, margin = error_case()
    bits = 18 + 8 * np.arange(24)
    margin[bits] = -0.2
    margin[bits - 2] = -0.3
    margin[bits[3] - 2], margin[bits[3]] = 0.03, 0.017
    margin[bits[14] - 2], margin[bits[14]] = -0.3, 0.022
    margin[bits[19]] = 0.034
    trip = np.where(margin[bits - 2] > 0.02, 0.015, 0.025)
    line = (margin[bits] > trip).astype(np.uint8)
    assert line.tolist().count(1) == 2
    found = lane.error_line_check(line, margin, 10)
    assert (found.mismatches, found.compared) == (1, 24)
    # the same samples on a slicer with one trip pass
    assert lane.error_line_check((margin[bits] > 0.02).astype(np.uint8), margin, 10).mismatches == 0


def test_error_line_refuses_garbled_input():
    line, margin = error_case()
    with pytest.raises(lane.LaneError):
        lane.error_line_check(np.array([], dtype=int), margin, 10)
    with pytest.raises(lane.LaneError):
        lane.error_line_check(line * 2, margin, 10)
    with pytest.raises(lane.LaneError):
        lane.error_line_check(line, np.full(margin.size, np.nan), 10)
    with pytest.raises(lane.LaneError):
        lane.error_line_check(line[:4], margin, 10)


def test_fitted_threshold_in_either_order():
    margin = np.array([-0.05, -0.01, 0.004, 0.02, 0.06])
    decided = np.array([False, False, False, True, True])
    for order in (slice(None), slice(None, None, -1)):
        wrong, threshold = lane.fitted_threshold(margin[order], decided[order], 0.03)
        assert wrong == 0 and threshold == pytest.approx(0.012)


def test_threshold_volts_from_the_curve():
    curve = {-20: -0.041, 0: 0.001, 20: 0.043, 128: 0.27, 150: 0.316}
    assert lane.threshold_volts(145, curve) == pytest.approx(0.27 + 17 / 22 * 0.046)
    assert lane.threshold_volts(-10, curve) == pytest.approx(-0.02)
    assert lane.threshold_volts(18) == pytest.approx(0.036)
    with pytest.raises(lane.LaneError):
        lane.threshold_volts(160, curve)
