"""Tests of the latch bench's curve windows, hold-end reading and ramp trips."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("latch_bench", ROOT / "benches" / "latch.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PS = 1e-12
MV = 1e-3


def clock(shift):
    """CK8 as a differential square, 20 ps edges, falling first at CK_START + UI."""
    t = np.arange(0, 2e-9, 0.5 * PS)
    phase = (t - bench.CK_START - shift) / bench.UI
    v = np.where(np.floor(phase) % 2 == 0, 0.4, -0.4)
    v = np.where(t < bench.CK_START + shift, 0.4, v)
    return t, v


def latch_output(t, closings, reopenings, signs, tau=6 * PS, start=1 * MV):
    """A latch that regenerates from START at each closing edge and tracks zero again
    once it reopens."""
    v = np.zeros_like(t)
    for c, r, s in zip(closings, reopenings, signs):
        on = (t >= c) & (t < r)
        v[on] = s * np.minimum(start * np.exp((t[on] - c) / tau), 0.3)
    return v


@pytest.mark.parametrize("shift", [0.0, 17 * PS, -13 * PS])
def test_reopening_follows_the_measured_clock(shift):
    t, v = clock(shift)
    closing = bench.edges(t, v, rising=False)[2:5]
    ends = bench.reopening(t, v, "e", closing)
    assert ends == pytest.approx(closing + bench.UI, abs=1 * PS)


def test_reopening_of_phase_o_is_a_falling_edge():
    t, v = clock(0.0)
    closing = bench.edges(t, v, rising=True)[1:3]
    ends = bench.reopening(t, v, "o", closing)
    assert ends == pytest.approx(closing + bench.UI, abs=1 * PS)


def test_a_missing_reopening_edge_stops():
    t, v = clock(0.0)
    closing = bench.edges(t, v, rising=False)
    with pytest.raises(bench.BenchError):
        bench.reopening(t, v, "e", [t[-1] - 10 * PS])


@pytest.mark.parametrize("shift", [0.0, 15 * PS])
def test_hold_end_reads_a_slow_decision_that_50_ps_misses(shift):
    t, ck = clock(shift)
    closing = bench.edges(t, ck, rising=False)[2:6]
    ends = closing + bench.UI
    signs = [1, -1, 1, -1]
    w = {"time": t, "v(cksp)": ck / 2, "v(cksn)": -ck / 2,
         "v(a)": latch_output(t, closing, ends, signs, tau=5 * PS, start=0.5e-6), "v(b)": np.zeros_like(t)}
    early = bench.read(w, "a", "b", closing + 50 * PS)
    assert np.abs(early).min() < bench.WEAK
    late = bench.at_hold_end(w, "e", ("a", "b"), closing)
    assert np.sign(late) == pytest.approx(signs)
    assert np.abs(late).min() > bench.WEAK


def test_hold_end_of_a_shifted_instant_differs():
    # read on the nominal instant while the clock runs 40 ps late, the same latch is
    # read after it has reopened on one sample and before it has resolved on another
    t, ck = clock(40 * PS)
    closing = bench.edges(t, ck, rising=False)[2:4]
    w = {"time": t, "v(cksp)": ck / 2, "v(cksn)": -ck / 2,
         "v(a)": latch_output(t, closing, closing + bench.UI, [1, -1], tau=5 * PS,
                                  start=0.5e-6),
         "v(b)": np.zeros_like(t)}
    nominal = closing - 40 * PS
    assert np.abs(bench.read(w, "a", "b", nominal + bench.UI - bench.READ_BEFORE)).min() \
        < bench.WEAK
    assert np.abs(bench.at_hold_end(w, "e", ("a", "b"), closing)).min() > bench.WEAK


def ramp_outputs(inputs, trip, slow_within=0.0):
    """Decided outputs of a latch whose trip is TRIP; within SLOW_WITHIN of it, still weak."""
    v = np.where(inputs > trip, 0.3, -0.3)
    v[np.abs(inputs - trip) < slow_within] = np.sign(v[np.abs(inputs - trip) < slow_within]) * 5 * MV
    return v


@pytest.mark.parametrize("offset", [3.3 * MV, -3.3 * MV, 11.7 * MV])
@pytest.mark.parametrize("direction", [1, -1])
def test_ramp_trip_reads_an_offset_threshold(offset, direction):
    inputs = np.linspace(-16, 16, 20)[::direction] * MV
    trip, bracket, weak = bench.ramp_trip(inputs, ramp_outputs(inputs, offset), "test")
    assert trip == pytest.approx(offset, abs=0.85 * MV)
    assert bracket[0] < offset < bracket[1] and weak.size == 0


def test_ramp_trip_leaves_out_a_weak_sample_at_the_trip():
    inputs = np.linspace(-16, 16, 20) * MV
    outputs = ramp_outputs(inputs, 0.9 * MV, slow_within=1.0 * MV)
    trip, bracket, weak = bench.ramp_trip(inputs, outputs, "test")
    assert weak.size == 1
    assert trip == pytest.approx(0.9 * MV, abs=1.7 * MV)
    bench.check_undecided([(trip, bracket, weak)], 2 * MV, "test")


def halves_with_split(split, weak_at):
    """A falling and a rising half whose trips lie SPLIT apart, the rising half with
    one undecided output at WEAK_AT."""
    inputs = np.linspace(16, -16, 20) * MV
    down = bench.ramp_trip(inputs, ramp_outputs(inputs, -split / 2), "test")
    up_inputs = inputs[::-1]
    outputs = ramp_outputs(up_inputs, split / 2)
    outputs[np.argmin(np.abs(up_inputs - weak_at))] = -4 * MV
    up = bench.ramp_trip(up_inputs, outputs, "test")
    assert up[2].size == 1
    return down, up


def test_an_undecided_output_inside_the_split_is_left_out():
    down, up = halves_with_split(8 * MV, -2.5 * MV)
    bench.check_undecided([down, up], 2 * MV, "test")


def test_an_undecided_output_far_from_the_trip_stops():
    down, up = halves_with_split(8 * MV, -11 * MV)
    with pytest.raises(bench.BenchError, match="about the trip"):
        bench.check_undecided([down, up], 2 * MV, "test")


@pytest.mark.parametrize("broken", ["stuck", "nan", "short"])
def test_ramp_trip_stops_on_a_stuck_or_garbled_ramp(broken):
    inputs = np.linspace(-16, 16, 20) * MV
    outputs = ramp_outputs(inputs, 0.0)
    if broken == "stuck":
        outputs[:] = 0.3
    elif broken == "nan":
        outputs[4] = np.nan
    else:
        outputs = outputs[:-1]
    with pytest.raises(bench.BenchError):
        bench.ramp_trip(inputs, outputs, "test")


def test_a_dead_latch_stops():
    inputs = np.linspace(-16, 16, 20) * MV
    with pytest.raises(bench.BenchError):
        bench.ramp_trip(inputs, np.full(20, 2 * MV), "test")


@pytest.mark.parametrize("step", [1.7 * MV, 2.0 * MV, 2.4 * MV])
def test_windows_follow_the_measured_step(step):
    offset = 1.5 * MV
    coarse = {c: offset + step * c for c in bench.COARSE}
    first = bench.COARSE_POINTS[1] - bench.COARSE_POINTS[0]
    for c in bench.COARSE:
        centre = c * bench.THR_LSB
        assert centre + bench.COARSE_POINTS[0] + first < coarse[c] < centre + bench.COARSE_POINTS[-1]
    centres = bench.fine_centres(coarse, bench.CURVE)
    gap = bench.FINE_POINTS[1] - bench.FINE_POINTS[0]
    for c, centre in zip(bench.CURVE, centres):
        true = offset + step * c * (1 + 0.01 * np.sign(c))
        assert centre + bench.FINE_POINTS[0] + gap < true < centre + bench.FINE_POINTS[-1]


def test_fixed_windows_would_miss_code_100_at_cold():
    # the earlier window, 15 mV below to 25 mV above code times 2 mV, ends at 225 mV
    assert 100 * 2.29 * MV > 100 * bench.THR_LSB + 0.025


def test_a_missing_or_garbled_threshold_stops():
    with pytest.raises(bench.BenchError, match="code 100"):
        bench.thresholds_from({"thr_m100": -0.2, "thr_0": 0.0}, bench.COARSE, "test")
    with pytest.raises(bench.BenchError):
        bench.thresholds_from({"thr_m100": -0.2, "thr_0": float("nan"), "thr_100": 0.2},
                              bench.COARSE, "test")
    with pytest.raises(bench.BenchError):
        bench.fine_centres({0: 0.0, 100: 0.2}, bench.CURVE)


def test_the_curve_deck_sweeps_about_each_centre():
    cfg = {"vdd": 1.2, "netlist": Path("n.spice")}
    text = bench.curve_deck(cfg, Path("h.spice"), (-100, 100), (-0.229, 0.229), bench.FINE_POINTS)
    assert "dc vdiff -0.25400 -0.20400 0.01000" in text
    assert "dc vdiff 0.20400 0.25400 0.01000" in text
    assert "meas dc thr_m100 when f=0" in text and "meas dc thr_100 when f=0" in text


def soft_transfer(reach, sense=-1, knee=0.07):
    """Summer output against tap input: softer than tanh, REACH volts at full steering."""
    x = np.linspace(-0.4, 0.4, 161)
    return x, sense * reach * np.tanh(x / knee) ** 1.0 * (1 - 0.1 * np.exp(-(x / 0.05) ** 2))


@pytest.mark.parametrize("sense", [1, -1])
def test_transfer_is_sorted_by_rising_output(sense):
    x, y = soft_transfer(0.15, sense)
    tx, ty = bench.transfer_from(x, y, 0.1)
    assert np.all(np.diff(ty) > 0)
    assert bench.tap_input((tx, ty), 0.0) == pytest.approx(0.0, abs=1e-4)
    assert np.sign(bench.tap_input((tx, ty), 0.05)) == sense


def test_a_transfer_short_of_the_ramp_stops():
    # two taps hot with low-sheet rppd steer 99.5 mV, short of 1.2 times 100 mV
    x, y = soft_transfer(0.0995)
    with pytest.raises(bench.BenchError, match="short"):
        bench.transfer_from(x, y, 0.1)


@pytest.mark.parametrize("broken", ["nan", "short", "dead", "garbled"])
def test_a_garbled_or_dead_transfer_stops(broken):
    x, y = soft_transfer(0.15)
    if broken == "nan":
        y[40] = np.nan
    elif broken == "short":
        y = y[:-1]
    elif broken == "dead":
        y = np.zeros_like(y)
    else:
        y = np.random.default_rng(1).permutation(y)
    with pytest.raises(bench.BenchError):
        bench.transfer_from(x, y, 0.1)


def test_transfer_keeps_the_monotonic_piece_about_zero():
    x, y = soft_transfer(0.15)
    y[:5] = y[5] - np.linspace(0.002, 0, 5)   # saturated end turning back
    tx, ty = bench.transfer_from(x, y, 0.1)
    assert np.all(np.diff(ty) > 0) and tx.size < x.size


@pytest.mark.parametrize("reach", [0.13, 0.15, 0.19])
def test_ramp_spans_the_half_on_the_measured_transfer(reach):
    # the old ramp assumed 1 mV per code and reached two thirds of its half hot
    x, y = soft_transfer(reach)
    transfer = bench.transfer_from(x, y, 0.1)
    points, first, end = bench.ramp(transfer, 2e-9, 0.1, 24, hold_until=1e-9)
    out = np.interp([v for _, v in points], x, y)
    assert out[0] == pytest.approx(0.0, abs=1e-3) and out[1] == pytest.approx(0.0, abs=1e-3)
    assert out[3:12] == pytest.approx(np.linspace(-0.1, 0.1, 9), abs=0.5e-3)
    assert out[12:] == pytest.approx(np.linspace(0.1, -0.1, 9)[1:], abs=0.5e-3)


def test_a_ramp_level_beyond_the_transfer_stops():
    x, y = soft_transfer(0.15)
    with pytest.raises(bench.BenchError):
        bench.tap_input(bench.transfer_from(x, y, 0.1), 0.16)


def transfer_ramp():
    """The transfer run's input: held low, up one ramp and down the next."""
    top = bench.TRANSFER_HOLD + bench.TRANSFER_RAMP
    t = np.linspace(0, top + bench.TRANSFER_RAMP, 4001)
    rate = 2 * bench.TRANSFER_SPAN / bench.TRANSFER_RAMP
    inputs = np.where(t < bench.TRANSFER_HOLD, -bench.TRANSFER_SPAN,
                      np.where(t < top, -bench.TRANSFER_SPAN + rate * (t - bench.TRANSFER_HOLD),
                               bench.TRANSFER_SPAN - rate * (t - top)))
    return t, inputs, top


def test_both_ways_cancels_the_summers_delay():
    x, y = soft_transfer(0.15)
    t, inputs, top = transfer_ramp()
    # the output lags its input by 20 ps on both ramps
    late = np.interp(t - 20 * PS, t, inputs)
    outputs = np.interp(late, x, y)
    grid, mean = bench.both_ways(t, inputs, outputs)
    assert mean == pytest.approx(np.interp(grid, x, y), abs=0.5e-3)
    rising_only = np.interp(grid, inputs[t <= top][t[t <= top] >= bench.TRANSFER_HOLD],
                            outputs[t <= top][t[t <= top] >= bench.TRANSFER_HOLD])
    assert np.max(np.abs(rising_only - np.interp(grid, x, y))) > 2e-3


def test_both_ways_takes_out_an_even_error():
    # both ramps read 6 mV high about zero input, as at fast_cold_rcwide
    x, y = soft_transfer(0.23)
    t, inputs, top = transfer_ramp()
    outputs = np.interp(inputs, x, y) + 6 * MV * np.exp(-(inputs / 0.05) ** 2)
    grid, odd = bench.both_ways(t, inputs, outputs)
    assert np.interp(0.0, grid, odd) == pytest.approx(0.0, abs=1e-9)
    assert odd == pytest.approx(np.interp(grid, x, y), abs=0.3e-3)
    transfer = bench.transfer_from(grid, odd, 0.1)
    assert bench.tap_input(transfer, 0.016) == pytest.approx(-bench.tap_input(transfer, -0.016))


def test_both_ways_without_the_falling_ramp_stops():
    t = np.linspace(0, bench.TRANSFER_HOLD + bench.TRANSFER_RAMP * 0.99, 500)
    with pytest.raises(bench.BenchError):
        bench.both_ways(t, np.linspace(-0.4, 0.4, 500), np.linspace(0.1, -0.1, 500))


def test_a_ramp_short_of_its_span_stops():
    bench.check_span(np.linspace(-0.095, 0.096, 24), 0.1, "test")
    with pytest.raises(bench.BenchError, match="short"):
        bench.check_span(np.linspace(-0.069, 0.064, 24), 0.1, "test")


@pytest.mark.parametrize("offset", [0.03, -0.03])
def test_the_wide_ramp_takes_out_the_summer_offset(offset):
    # a summer whose own output sits OFFSET away from zero at zero input
    x, y = soft_transfer(0.15)
    transfer = bench.transfer_from(x, y, 0.1)
    points, _, _ = bench.ramp(transfer, 2e-9, 0.1, 24, hold_until=1e-9, offset=offset)
    out = np.interp([v for _, v in points], x, y) + offset
    assert out[1] == pytest.approx(offset, abs=1e-3)
    assert out[3:12] == pytest.approx(np.linspace(-0.1, 0.1, 9), abs=0.5e-3)
    unshifted, _, _ = bench.ramp(transfer, 2e-9, 0.1, 24, hold_until=1e-9)
    assert np.interp(unshifted[3][1], x, y) + offset == pytest.approx(-0.1 + offset, abs=1e-3)


def test_each_summer_takes_its_own_tap_input():
    cfg = {"vdd": 1.2, "header": Path("h.spice"), "netlist": Path("n.spice")}
    codes = {name: [(0.0, 0)] for name in bench.SLICERS}
    text = bench.deck(cfg, codes, {"e": [(0.0, 0.01)], "o": [(0.0, -0.02)]}, 1e-9, None, None)
    assert "Vd2e d2se 0 0.010000" in text and "Vd2o d2so 0 -0.020000" in text
    assert "XSUME inp inn sep sen d2pe d2ne d2pe d2ne d2pe d2ne" in text
    assert "XSUMO inp inn sop son d2po d2no d2po d2no d2po d2no" in text


def test_missing_inputs_or_run_folder_stop(tmp_path, monkeypatch):
    header = tmp_path / "h.spice"
    netlist = tmp_path / "n.spice"
    header.write_text("* h\n")
    netlist.write_text("* n\n")
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_VCC": "2.5"}
    for name, value in env.items():
        monkeypatch.setenv(name, value)
    assert bench.settings()["folder"] == tmp_path
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    with pytest.raises(bench.BenchError, match="run folder"):
        bench.settings()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VCC", "2.5V")
    with pytest.raises(bench.BenchError):
        bench.settings()
    monkeypatch.delenv("SIGNOFF_VCC")
    with pytest.raises(bench.BenchError, match="SIGNOFF_VCC"):
        bench.settings()


def test_runs_of_one_sample_hold_the_same_level():
    held = {"e": -28.32 * MV, "o": 27.07 * MV}
    bench.check_held(held, dict(held), {"e": -29.37 * MV, "o": 27.0 * MV})
    for moved in ({"e": -38.3 * MV, "o": 27.07 * MV}, {"e": -28.32 * MV, "o": 17.1 * MV},
                  {"e": float("nan"), "o": 27.07 * MV}):
        with pytest.raises(bench.BenchError, match="held level moved"):
            bench.check_held(held, moved)
        with pytest.raises(bench.BenchError, match="held level moved"):
            bench.check_held(moved, held, held)


def test_own_step_of_a_far_code_and_nominal_near_zero():
    slope = 2.0 * MV
    assert bench.own_step(40 * MV + 20 * 2.3 * MV, 40 * MV, 20, slope, "t") == \
        pytest.approx(2.3 * MV)
    assert bench.own_step(40 * MV - 20 * 1.7 * MV, 40 * MV, -20, slope, "t") == \
        pytest.approx(1.7 * MV)
    # at code -2 a raw trip 4 mV off would give a negative step
    assert bench.own_step(17.1 * MV, 16.7 * MV, -2, slope, "t") == slope


@pytest.mark.parametrize("step", [-2.0, 0.9, 3.1])
def test_own_step_far_from_the_front_stops(step):
    with pytest.raises(bench.BenchError, match="own step"):
        bench.own_step(40 * MV + 30 * step * MV, 40 * MV, 30, 2.0 * MV, "t")
