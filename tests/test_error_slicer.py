"""Tests of the error slicer bench's measurement."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("error_slicer", ROOT / "benches" / "error_slicer.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

UI = bench.UI


def test_crossings_interpolate_between_samples():
    t = np.linspace(0, 1e-9, 101)
    v = np.sin(2 * np.pi * 3e9 * t + 0.3)
    period = 1 / 3e9
    assert bench.crossings(t, v, True)[0] == pytest.approx((2 * np.pi - 0.3) / (2 * np.pi) * period, abs=2e-13)
    assert bench.crossings(t, v, False)[0] == pytest.approx((np.pi - 0.3) / (2 * np.pi) * period, abs=2e-13)


def test_trip_lies_between_the_highest_zero_and_the_lowest_one():
    margin = np.array([-4, -2, 0, 2, 4, 6]) * 1e-3
    trip = bench.trip_of(margin, margin > 1e-3)
    assert trip.trip == pytest.approx(1e-3)
    assert (trip.low, trip.high, trip.overlap) == pytest.approx((0.0, 2e-3, 0.0))
    # the same tests in another order
    order = [3, 0, 5, 1, 4, 2]
    assert bench.trip_of(margin[order], (margin > 1e-3)[order]).trip == pytest.approx(1e-3)


def test_trip_reports_zeros_above_ones():
    margin = np.array([-4, -2, 0, 2, 4, 6]) * 1e-3
    one = np.array([False, False, True, False, True, True])
    trip = bench.trip_of(margin, one)
    assert trip.overlap == pytest.approx(2e-3)
    assert trip.trip == pytest.approx(1e-3)


@pytest.mark.parametrize("one", [np.ones(4, bool), np.zeros(4, bool)])
def test_trip_outside_the_tests_fails(one):
    with pytest.raises(bench.BenchError):
        bench.trip_of(np.array([-1, 0, 1, 2]) * 1e-3, one)


def test_trip_needs_decisions():
    with pytest.raises(bench.BenchError):
        bench.trip_of(np.array([]), np.array([], bool))


def synthetic(levels, start, delay, tail=3):
    """A clock closing DELAY after each even bit's centre, a summer holding LEVELS per
    UI, a front equal to the summer, and a latch deciding the summer's sign at each
    closing edge and holding it until the next."""
    t = np.arange(0, start + (len(levels) + tail) * UI, 0.25e-12)
    bit = np.clip(np.floor((t - start) / UI).astype(int), 0, len(levels) - 1)
    summer = np.asarray(levels)[bit]
    phase = (t - start - 0.5 * UI - delay) % (2 * UI)
    clock = np.where(phase < UI, -1.0, 1.0)     # falls at every even bit's centre + delay
    closing = start + (np.arange(0, len(levels), 2) + 0.5) * UI + delay
    output = np.zeros_like(t)
    for k, edge in enumerate(closing):
        output[t >= edge] = 1.0 if levels[2 * k] > 0 else -1.0
    return t, summer, clock, summer.copy(), output


def test_decisions_read_each_even_bit_at_its_closing_edge():
    levels = [0.3, -0.1, -0.2, 0.4, 0.5, 0.0, -0.6, 0.1]
    t, summer, clock, front, output = synthetic(levels, 0.2e-9, 8e-12)
    found = bench.decisions(t, summer, clock, front, output, 0.2e-9, 2e-12)
    assert {0, 2, 4, 6} <= set(found) and all(b % 2 == 0 for b in found)
    assert [found[b][0] for b in (0, 2, 4, 6)] == pytest.approx([0.3, -0.2, 0.5, -0.6])
    assert [found[b][2] for b in (0, 2, 4, 6)] == [True, False, True, False]


def test_a_shifted_instant_reads_the_next_bit():
    levels = [0.3, -0.1, -0.2, 0.4, 0.5, 0.0, -0.6, 0.1]
    t, summer, clock, front, output = synthetic(levels, 0.2e-9, 8e-12)
    found = bench.decisions(t, summer, clock, front, output, 0.2e-9, 0.6 * UI)
    assert found[1][0] == pytest.approx(-0.1)
    assert all(b % 2 == 1 for b in found)


def test_decisions_need_a_clock():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(bench.BenchError):
        bench.decisions(t, t, np.ones_like(t), t, t, 0.0, 0.0)


def test_tests_check_the_previous_decision():
    found = {0: (0.35, 0.01, True), 2: (0.30, 0.0, True), 4: (-0.2, -0.1, False), 6: (0.29, 0.0, False)}
    tables = bench.tests_of(found, [(2, "one"), (6, "zero")], 0.29)
    assert tables["one"][0] == pytest.approx([0.01, 0.0, 1.0])
    assert tables["zero"][0] == pytest.approx([0.0, 0.0, 0.0])
    with pytest.raises(bench.BenchError):
        bench.tests_of(found, [(2, "zero")], 0.29)
    with pytest.raises(bench.BenchError):
        bench.tests_of(found, [(8, "one")], 0.29)


def rows_for(trip, gain=0.32, lag=0.0):
    """Tests 0.5 mV apart around TRIP (volts), the front LAG volts behind the summer."""
    margin = trip + np.arange(-3, 3.01, 0.5) * 1e-3 + 0.25e-3
    return np.column_stack([margin, gain * (margin - lag), margin > trip])


def test_figures_split_latch_and_front():
    tables = {"one": rows_for(2e-3), "zero": rows_for(10e-3, lag=3e-3)}
    result, memory, shift = bench.figures_of(tables, 0.32)
    assert result["one"]["trip"].trip == pytest.approx(2e-3, abs=0.3e-3)
    assert result["zero"]["trip"].trip == pytest.approx(10e-3, abs=0.3e-3)
    assert memory == pytest.approx(8e-3, abs=0.1e-3)
    assert shift == pytest.approx(10e-3, abs=0.3e-3)
    assert result["zero"]["front"] == pytest.approx(-3e-3, abs=1e-6)
    assert result["one"]["front"] == pytest.approx(0.0, abs=1e-6)
    assert result["zero"]["latch"] == pytest.approx(7e-3, abs=0.3e-3)


@pytest.mark.parametrize("one, zero", [(-12e-3, 4e-3), (4e-3, -12e-3)])
def test_shift_takes_the_larger_trip_in_both_orders(one, zero):
    _, memory, shift = bench.figures_of({"one": rows_for(one), "zero": rows_for(zero)}, 0.32)
    assert shift == pytest.approx(12e-3, abs=0.3e-3)
    assert memory == pytest.approx(16e-3, abs=0.1e-3)


def test_an_offset_threshold_moves_the_trips():
    found = {}
    tests = []
    for k, m in enumerate(np.arange(-3, 3.01, 0.5) * 1e-3):
        found[4 * k] = (0.4, 0.0, True)
        found[4 * k + 2] = (0.29 + m + 0.25e-3, 0.0, m > 0)
        tests.append((4 * k + 2, "one"))
    base = bench.trip_of(*np.array(bench.tests_of(found, tests, 0.29)["one"])[:, [0, 2]].T).trip
    offset = bench.trip_of(*np.array(bench.tests_of(found, tests, 0.30)["one"])[:, [0, 2]].T).trip
    assert offset - base == pytest.approx(-10e-3)


def test_figures_need_both_classes():
    with pytest.raises(bench.BenchError):
        bench.figures_of({"one": rows_for(0.0)}, 0.32)


def test_settings_refuse_a_missing_or_empty_input(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCC"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError):
        bench.settings()
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VCC", "2.5")
    with pytest.raises(bench.BenchError):
        bench.settings()
    monkeypatch.setenv("SIGNOFF_VDD", "one")
    with pytest.raises(bench.BenchError):
        bench.settings()


def test_the_pattern_puts_each_test_on_an_even_bit_after_its_class():
    levels, tests = bench.pattern([("one", 0.001), ("zero", -0.002)], np.random.default_rng(1))
    assert [name for _, name in tests] == ["one", "zero"]
    for bit, name in tests:
        assert bit % 2 == 0
        assert levels[bit] == ("rel", 0.001 if name == "one" else -0.002)
        assert levels[bit - 2] == ("rel", bench.CLASSES[name]["previous"])
        assert levels[bit - 1] == ("rel", bench.CLASSES[name]["odd"])
    assert all(kind == "abs" for kind, _ in levels[:bench.LEAD_UI])
    # the lead's units before the first test, each at its class's previous level
    lead = [levels[k] for k in range(bench.LEAD_UI, tests[0][0] - 2) if levels[k][0] == "rel"]
    assert [value for _, value in lead] == [value for name in bench.LEAD_UNITS
                                            for value in (bench.CLASSES[name]["previous"], bench.CLASSES[name]["odd"],
                                                          bench.CLASSES[name]["previous"], bench.FOLLOW)]


def test_next_margins_split_the_bracket_or_step_beyond():
    rows = np.array([[10e-3, 0, 0], [16e-3, 0, 1], [30e-3, 0, 1]])
    margins, state = bench.next_margins(rows)
    assert margins == pytest.approx(np.linspace(10e-3, 16e-3, bench.PER_PASS + 2)[1:-1])
    assert state == "bracketed"
    margins, state = bench.next_margins(rows[1:])
    assert margins.max() < 16e-3 and state == "open"
    margins, state = bench.next_margins(rows[:1])
    assert margins.min() > 10e-3 and state == "open"
    assert bench.next_margins(np.array([[10e-3, 0, 0], [10.8e-3, 0, 1]]))[1] == "narrow"
    assert bench.next_margins(np.array([[10e-3, 0, 1], [11e-3, 0, 0]]))[1] == "narrow"


def landing(target, place=0):
    """A summer that lands at 1.2 times the target less 10 mV up to 20 mV, then 3 times
    as steeply up to its top at 29 mV, 1 mV higher at each later place."""
    below = 1.2 * target - 10e-3 if target < 25e-3 else 20e-3 + 3 * (target - 25e-3)
    return min(below + 1e-3 * place, 29e-3 + 1e-3 * place)


def test_targets_follow_the_summer_up_to_its_top():
    history = [(t, landing(t), 0) for t in np.array([20, 30, 40, 24, 26, 28]) * 1e-3]
    margins = np.array([10e-3, 23e-3, 26e-3])
    assert bench.targets_for(margins, history)[0] == pytest.approx(16.6667e-3, abs=1e-6)
    assert [bench.curve([(t, m) for t, m, _ in history])[0](m) for m in margins] == \
        pytest.approx([16.6667e-3, 26e-3, 27e-3], abs=1e-6)
    # beyond the tests along the end segments
    target_at, _ = bench.curve([(t, landing(t)) for t in np.array([20, 24, 26]) * 1e-3])
    assert target_at(2e-3) == pytest.approx(20e-3 - 12e-3 / 1.2)
    assert target_at(35e-3) == pytest.approx(26e-3 + (35e-3 - 23e-3) * 2 / 4.2)
    # one test: unit slope from it
    assert bench.targets_for(margins, history[:1]) == pytest.approx(20e-3 + margins - 14e-3)


def test_each_place_follows_its_own_tests():
    first = [(t, landing(t, place), place) for place, t in enumerate(np.array([20, 22, 24]) * 1e-3)]
    second = [(t, landing(t, place), place) for place, t in enumerate(np.array([21, 23, 25]) * 1e-3)]
    margins = np.array([15e-3, 15e-3, 15e-3])
    expected = [(15e-3 - 1e-3 * place + 10e-3) / 1.2 for place in range(3)]
    assert bench.targets_for(margins, first + second) == pytest.approx(expected)
    # one test at each place: all tests' curve, which the drift along the run tilts
    assert bench.targets_for(margins, first) == pytest.approx(expected, abs=1.5e-3)
    # a place whose tests all reached the summer's top follows the others
    top = [(t, 40e-3, 2) for t in (34e-3, 38e-3)]
    assert bench.targets_for(margins, first + second + top)[2] < 30e-3


def latch_pass(tests_for, trip, memory, top=1.0, seed=3):
    """One pass on a model of the slice: summer E lands at 1.2 times a test's target less
    10 mV, 0.05 mV higher each UI into the run (below TOP), and the latch trips TRIP above
    the threshold after a one and TRIP + MEMORY after a zero."""
    threshold = 0.29
    levels, tests = bench.pattern(tests_for, np.random.default_rng(seed))
    found, last = {}, False
    for bit in range(0, len(levels) + 1, 2):
        kind, value = levels[min(bit, len(levels) - 1)]
        margin = min(1.2 * value - 10e-3 + 0.05e-3 * bit, top) if kind == "rel" else value * threshold / bench.TARGET - threshold
        one = margin > trip + (0.0 if last else memory)
        found[bit] = (threshold + margin, 0.32 * (margin - trip), one)
        last = one
    return bench.tests_of(found, tests, threshold), [d[2] for d in found.values()]


def search_on_latch(trip, memory, top=1.0):
    passes = []

    def run_pass(number, tests_for):
        passes.append(number)
        return latch_pass(tests_for, trip, memory, top)

    tables, _ = bench.search(run_pass)
    result, figure, shift = bench.figures_of(tables, 0.32)
    return result, figure, shift, len(passes)


def test_a_latch_without_memory_reads_no_memory():
    result, memory, shift, passes = search_on_latch(20e-3, 0.0)
    assert memory <= bench.RESOLUTION
    assert shift == pytest.approx(20e-3, abs=bench.RESOLUTION)
    assert passes <= 4


@pytest.mark.parametrize("memory", [3e-3, 6e-3])
def test_a_latch_with_memory_raises_the_figure(memory):
    result, figure, _, _ = search_on_latch(20e-3, memory)
    assert figure == pytest.approx(memory, abs=bench.RESOLUTION)
    assert result["zero"]["trip"].trip > result["one"]["trip"].trip


def test_a_latch_that_trips_lower_after_a_zero_swaps_the_trips():
    result, figure, _, _ = search_on_latch(22e-3, -4e-3)
    assert figure == pytest.approx(4e-3, abs=bench.RESOLUTION)
    assert result["one"]["trip"].trip > result["zero"]["trip"].trip


def test_a_trip_below_the_first_pass_is_found():
    result, figure, _, passes = search_on_latch(-2e-3, 2e-3)
    assert result["one"]["trip"].trip == pytest.approx(-2e-3, abs=bench.RESOLUTION / 2)
    assert figure == pytest.approx(2e-3, abs=bench.RESOLUTION)
    assert passes <= 5


def test_a_trip_far_below_the_first_pass_takes_its_extra_passes():
    result, figure, _, passes = search_on_latch(-25e-3, 2e-3)
    assert result["zero"]["trip"].trip == pytest.approx(-23e-3, abs=bench.RESOLUTION)
    assert passes <= bench.PASSES


def test_a_trip_above_the_summers_top_fails():
    with pytest.raises(bench.BenchError):
        search_on_latch(30e-3, 2e-3, top=28e-3)


def test_a_pass_that_loses_tests_fails():
    def run_pass(number, tests_for):
        tables, decided = latch_pass(tests_for, 20e-3, 0.0)
        return {"one": tables["one"][:-1], "zero": tables["zero"]}, decided

    with pytest.raises(bench.BenchError):
        bench.search(run_pass)
