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


NOISE = 1.4e-3
TOLERANCE = NOISE + lane.THR_LSB


def error_case(offset=lane.ERROR_OFFSET, first=10, samples=24, seed=3):
    """Summer E's margin against the error threshold on even bits (odd bits NaN), and
    the error line that decides bit first + 8 k + offset against that threshold; the
    judged samples lie 4 to 100 mV from it, both signs alike."""
    rng = np.random.default_rng(seed)
    margin = np.full(first + offset + 8 * samples + 40, np.nan)
    even = np.arange(0, margin.size, 2)
    margin[even] = rng.choice([-1, 1], even.size) * rng.uniform(0.004, 0.1, even.size)
    bits = first + offset + 8 * np.arange(samples)
    margin[bits] = rng.permutation(np.linspace(-0.1, 0.1, samples))
    line = (margin[bits] > 0).astype(np.uint8)
    return line, margin


def test_error_line_at_its_offset():
    line, margin = error_case()
    found = lane.error_line_check(line, margin, 10, TOLERANCE)
    assert (found.offset, found.mismatches, found.samples) == (8, 0, 24)
    assert found.ones == 12 and found.zeros == 12 and found.judged


def test_error_line_off_by_a_bit_or_a_word_fails():
    for offset in (6, 10, 0, 16):
        line, margin = error_case(offset=offset)
        assert lane.error_line_check(line, margin, 10, TOLERANCE).mismatches > 0
        found = lane.error_line_search(line, margin, 10, TOLERANCE, range(-16, 17))
        assert [f.offset for f in found if f.mismatches == 0] == [offset]


@pytest.mark.parametrize("level, wrong", [(0, 12), (1, 12)])
def test_error_line_stuck_fails(level, wrong):
    line, margin = error_case()
    found = lane.error_line_check(np.full(24, level), margin, 10, TOLERANCE)
    assert found.judged and found.mismatches == wrong


def test_error_line_swapped_fails():
    line, margin = error_case()
    assert lane.error_line_check(1 - line, margin, 10, TOLERANCE).mismatches == 24


@pytest.mark.parametrize("codes", [20, -20])
def test_error_line_against_a_threshold_20_codes_off_fails(codes):
    line, margin = error_case()
    bits = 18 + 8 * np.arange(24)
    line = (margin[bits] > codes * lane.THR_LSB).astype(np.uint8)
    assert lane.error_line_check(line, margin, 10, TOLERANCE).mismatches >= 4


def test_error_line_within_the_tolerance_passes_and_twice_it_fails():
    # samples every 1 mV from -30 to 30 mV: a slicer that trips just inside the
    # tolerance passes, one that trips at twice it does not
    margin = np.full(600, np.nan)
    bits = 18 + 8 * np.arange(61)
    margin[bits] = np.linspace(-0.03, 0.03, 61)
    for trip, wrong in ((0.9 * TOLERANCE, 0), (-0.9 * TOLERANCE, 0),
                        (2 * TOLERANCE, 3), (-2 * TOLERANCE, 3)):
        line = (margin[bits] > trip).astype(np.uint8)
        found = lane.error_line_check(line, margin, 10, TOLERANCE)
        assert (found.ones, found.zeros, found.mismatches) == (27, 27, wrong)


def test_error_line_reads_where_the_slicer_tripped():
    line, margin = error_case()
    found = lane.error_line_check(line, margin, 10, TOLERANCE)
    bits = 18 + 8 * np.arange(24)
    assert found.lowest_one == pytest.approx(margin[bits][margin[bits] > 0].min())
    assert found.highest_zero == pytest.approx(margin[bits][margin[bits] < 0].max())


@pytest.mark.parametrize("ones", [0, 3, 7])
def test_error_line_with_too_few_ones_prints_no_mismatch(ones, capsys):
    # a line stuck low where few samples lie above the threshold, as at slow
    margin = np.full(400, np.nan)
    bits = 18 + 8 * np.arange(24)
    margin[bits] = -0.1
    margin[bits[:ones]] = 0.05
    found = lane.error_line_check(np.zeros(24, np.uint8), margin, 10, TOLERANCE)
    assert (found.ones, found.zeros, found.mismatches) == (ones, 24 - ones, ones)
    assert not found.judged
    lane.report_error_line(found, TOLERANCE, NOISE)
    out = capsys.readouterr().out
    assert "err_mismatch" not in out
    assert f"err_ones = {ones}\n" in out and f"err_zeros = {24 - ones}\n" in out


def test_error_line_with_too_few_zeros_prints_no_mismatch(capsys):
    margin = np.full(400, np.nan)
    bits = 18 + 8 * np.arange(24)
    margin[bits] = 0.1
    margin[bits[:7]] = -0.05
    found = lane.error_line_check((margin[bits] > 0).astype(np.uint8), margin, 10, TOLERANCE)
    assert (found.ones, found.zeros, found.mismatches) == (17, 7, 0) and not found.judged
    lane.report_error_line(found, TOLERANCE, NOISE)
    assert "err_mismatch" not in capsys.readouterr().out


def test_error_line_samples_within_the_tolerance_count_for_neither(capsys):
    line, margin = error_case()
    bits = 18 + 8 * np.arange(24)
    margin[bits[:6]] = 0.5 * TOLERANCE
    found = lane.error_line_check(line, margin, 10, TOLERANCE)
    assert found.ones + found.zeros == 18 and found.samples == 24
    lane.report_error_line(lane.error_line_check(line, margin, 10, TOLERANCE), TOLERANCE, NOISE)
    assert "err_mismatch = 0\n" in capsys.readouterr().out


def test_error_line_refuses_garbled_input():
    line, margin = error_case()
    with pytest.raises(lane.LaneError):
        lane.error_line_check(np.array([], dtype=int), margin, 10, TOLERANCE)
    with pytest.raises(lane.LaneError):
        lane.error_line_check(line * 2, margin, 10, TOLERANCE)
    with pytest.raises(lane.LaneError):
        lane.error_line_check(line, np.full(margin.size, np.nan), 10, TOLERANCE)
    for tolerance in (0.0, -TOLERANCE, np.nan):
        with pytest.raises(lane.LaneError):
            lane.error_line_check(line, margin, 10, tolerance)


def test_error_line_too_short_leaves_samples_out():
    line, margin = error_case()
    found = lane.error_line_check(line, margin[:120], 10, TOLERANCE)
    assert found.samples == 13 and found.ones + found.zeros == 13


def test_error_tolerance_is_the_noise_plus_one_step():
    curve = {128: 0.27, 150: 0.314, 160: 0.335}
    assert lane.error_tolerance(NOISE, 139, curve) == pytest.approx(NOISE + 0.002)
    assert lane.error_tolerance(NOISE, 160, curve) == pytest.approx(NOISE + 0.0021)
    assert lane.error_tolerance(NOISE, 40) == pytest.approx(NOISE + lane.THR_LSB)
    for noise in (0.0, -1e-3, np.nan):
        with pytest.raises(lane.LaneError):
            lane.error_tolerance(noise, 139, curve)
    with pytest.raises(lane.LaneError):
        lane.error_tolerance(NOISE, 139, {128: 0.27, 150: 0.27})
    with pytest.raises(lane.LaneError):
        lane.error_tolerance(NOISE, 170, curve)


def test_threshold_volts_from_the_curve():
    curve = {-20: -0.041, 0: 0.001, 20: 0.043, 128: 0.27, 150: 0.316}
    assert lane.threshold_volts(145, curve) == pytest.approx(0.27 + 17 / 22 * 0.046)
    assert lane.threshold_volts(-10, curve) == pytest.approx(-0.02)
    assert lane.threshold_volts(18) == pytest.approx(0.036)
    with pytest.raises(lane.LaneError):
        lane.threshold_volts(160, curve)
