import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
import lane  # noqa: E402

UI = 62.5e-12


def tables(main):
    pulse = {main - 1: [0.01] * 16, main: [0.1 + 0.01 * j for j in range(16)],
             main + 1: [0.02] * 16, main + 3: [-0.01] * 16}
    crosstalk = {main - 2: [0.003] * 16, main + 2: [0.004] * 16}
    return dict(pulse_even=pulse, pulse_odd=dict(pulse), crosstalk_even=crosstalk,
                crosstalk_odd=dict(crosstalk), phase=3, tap_edge=19, latency=7e-9)


def test_peak_instant_is_the_largest_sample():
    assert bench.peak_instant(tables(12)["pulse_even"]) == 12 * 16 + 15
    assert bench.peak_instant({0: [0.3] * 16, 1: [0.1] * 15 + [0.5]}) == 31
    assert bench.peak_instant({0: [0.1] * 15 + [0.5], 1: [0.3] * 16}) == 15


def ramp():
    """A pulse whose sample at S sixteenths is S, over lags 10 to 13."""
    return {lag: [float(16 * lag + j) for j in range(16)] for lag in range(10, 14)}


def test_recentred_tables_hold_each_sample_at_its_instant():
    for shift in (160, 171, 183, 150):
        moved = bench.recentred(ramp(), shift)
        for k, row in moved.items():
            for j, value in enumerate(row):
                instant = 16 * k + j + shift
                expected = float(instant) if 160 <= instant < 224 else 0.0
                assert value == expected, (shift, k, j)
        assert any(row[0] == 160.0 or 160.0 in row for row in moved.values())


def test_tables_move_to_the_main_cursor():
    chosen = bench.model_parameters(tables(12), 12 * 16 + 15 - 8, 9)
    # the peak (lag 12, phase 15) sits at phase 8 of lag 0
    assert chosen["pulse_even"][0][8] == pytest.approx(0.25)
    assert chosen["pulse_even"][0][9] == pytest.approx(0.02)
    assert chosen["pulse_even"][0][7] == pytest.approx(0.24)
    assert chosen["phase"] == 9 and chosen["tap_edge"] == 25
    # the model's latency counts from the word's first symbol, ROTATION before line 0's
    assert chosen["latency"] == pytest.approx(7e-9 + bench.ROTATION * UI)
    later = bench.model_parameters(tables(12), 12 * 16 + 15 - 8, 9, rotation=5)
    assert later["latency"] == pytest.approx(7e-9 + 5 * UI)
    unmeasured = tables(12)
    del unmeasured["latency"]
    with pytest.raises(bench.BenchError, match="latency"):
        bench.model_parameters(unmeasured, 12 * 16 + 15 - 8, 9)


def test_tables_outside_the_model_lags_fail():
    with pytest.raises(bench.BenchError):
        bench.model_parameters(tables(12), -10 * 16, 0)
    with pytest.raises(bench.BenchError):
        bench.model_parameters(tables(12), 21 * 16, 0)


def eye(mv, ui):
    return {"model_eye_mv": mv, "model_eye_ui": ui}


def test_best_phase_takes_the_highest_eye_in_either_order():
    assert bench.best_phase({3: eye(100, 0.5), 7: eye(150, 0.4)}) == 7
    assert bench.best_phase({7: eye(100, 0.5), 3: eye(150, 0.4)}) == 3
    assert bench.best_phase({2: eye(100, 0.4), 5: eye(100, 0.6)}) == 5


def test_best_phase_fails_closed_or_empty():
    with pytest.raises(bench.BenchError):
        bench.best_phase({})
    with pytest.raises(bench.BenchError):
        bench.best_phase({4: eye(0, 0.0), 5: eye(-3, 0.0)})


def test_clock_phase_puts_the_instant_on_the_symbol():
    for instant in (0.3 * UI, 12.7 * UI):
        for buffer, aperture in ((21e-12, 4e-12), (35e-12, -2e-12)):
            delay = lane.clock_phase(instant, buffer, aperture)
            assert 0 <= delay < UI
            sampled = lane.CK_START + delay + lane.UI + buffer + aperture
            late = (sampled - lane.START - instant) / UI
            assert late == pytest.approx(round(late), abs=1e-9)
    # a shift of the buffer moves the delay the other way
    a = lane.clock_phase(5 * UI, 20e-12, 0.0)
    b = lane.clock_phase(5 * UI, 25e-12, 0.0)
    assert (a - b) % UI == pytest.approx(5e-12)


def test_buffer_delay_reads_the_closing_edges():
    t = np.arange(0, 2e-9, 0.5e-12)
    closing = np.array([0.3e-9, 0.425e-9, 0.55e-9])
    delay = 17e-12
    # buffered clock: falls DELAY after each source closing edge, rises half a period later
    v = np.ones_like(t)
    for edge in closing:
        v[(t >= edge + delay) & (t < edge + delay + UI)] = -1.0
    w = {"time": t, "v(cksp)": v / 2, "v(cksn)": -v / 2}
    assert lane.buffer_delay(w, closing) == pytest.approx(delay, abs=1e-12)
    with pytest.raises(lane.LaneError):
        lane.buffer_delay({"time": t, "v(cksp)": np.ones_like(t), "v(cksn)": -np.ones_like(t)},
                          closing)


def test_trained_reads_the_failure_bits():
    assert bench.trained({"train_failures": 0.0})
    assert not bench.trained({"train_failures": 3.0})
    with pytest.raises(KeyError):
        bench.trained({"train_us": 120.0})


def test_no_phase_run_is_a_bench_failure(tmp_path, monkeypatch):
    def broken(*args, **kwargs):
        raise bench.BenchError("model run failed")
    monkeypatch.setattr(bench, "run_model", broken)
    monkeypatch.setattr(bench, "write_parameters", lambda path, *a: path)
    monkeypatch.setattr(bench, "model_parameters", lambda *a: {})
    with pytest.raises(bench.BenchError, match="at no phase"):
        bench.pick_phase(None, {}, 0, "typ", tmp_path, None)


def test_failed_training_at_every_phase_takes_the_peak(tmp_path, monkeypatch):
    def failed(*args, **kwargs):
        return dict(model_eye_mv=40.0, model_eye_ui=0.3, model_eye_mv_nodfe=300.0,
                    train_us=300.0, train_failures=5.0)
    monkeypatch.setattr(bench, "run_model", failed)
    monkeypatch.setattr(bench, "write_parameters", lambda path, *a: path)
    monkeypatch.setattr(bench, "model_parameters", lambda *a: {})
    assert bench.pick_phase(None, {}, 0, "typ", tmp_path, None) == bench.PHASES // 2


def test_a_trained_phase_beats_a_higher_failed_eye(tmp_path, monkeypatch):
    def by_phase(binary, path, folder, **kwargs):
        phase = int(folder.name.removeprefix("phase"))
        return dict(model_eye_mv=400.0 if phase == 3 else 100.0 + phase, model_eye_ui=0.8,
                    model_eye_mv_nodfe=300.0, train_us=140.0,
                    train_failures=2.0 if phase == 3 else 0.0)
    monkeypatch.setattr(bench, "run_model", by_phase)
    monkeypatch.setattr(bench, "write_parameters", lambda path, *a: path)
    monkeypatch.setattr(bench, "model_parameters", lambda *a: {})
    assert bench.pick_phase(None, {}, 0, "typ", tmp_path, None) == bench.PHASES - 1


def lane_lines(start, rotation, launches=24):
    """The eight HBT lines as the lane samples them: line b's bit i is symbol
    start + (ORDER[b] + rotation) % 8 + 8 i of the lane's victim."""
    victim = lane.prbs.prbs7(233, seed=lane.PRBS_SEED)
    lines = [victim[start + (lane.LINE_ORDER[b] + rotation) % 8 + 8 * np.arange(launches)]
             for b in range(8)]
    return victim, lines


def word_schedule(first_launch=1.0e-9, edge=4.9e-9):
    launches = first_launch + 8 * UI * np.arange(30)
    ck250 = edge + 4e-9 * np.arange(3)
    return launches, ck250


def test_word_latency_reads_the_earliest_symbol_to_its_edge():
    launches, ck250 = word_schedule()
    victim, lines = lane_lines(start=21, rotation=3)
    instant = 0.8e-9
    latency, symbol = bench.word_latency(launches, ck250, lines, victim, 2, 14e-9, instant)
    # every launch follows the release; the first edge puts out launches -5 to 2 and the
    # second launches 3 to 10, the first word of compared bits, from sample 1 of the lines
    assert symbol == 21 + 8 * 1 + 3
    assert latency == pytest.approx(ck250[1] - (lane.START + symbol * UI + instant))
    # a later decision instant or a later edge moves the figure by as much
    later, _ = bench.word_latency(launches, ck250, lines, victim, 2, 14e-9, instant + 20e-12)
    assert later == pytest.approx(latency - 20e-12)
    moved, _ = bench.word_latency(launches, ck250 + 8 * UI, lines, victim, 2, 14e-9, instant)
    assert moved == pytest.approx(latency + 8 * UI)
    # lines that carry later symbols give a shorter path
    _, later_lines = lane_lines(start=29, rotation=3)
    shorter, _ = bench.word_latency(launches, ck250, later_lines, victim, 2, 14e-9, instant)
    assert shorter == pytest.approx(latency - 8 * UI)


def test_word_latency_fails_on_a_stuck_line_or_no_word():
    launches, ck250 = word_schedule()
    victim, lines = lane_lines(start=21, rotation=3)
    lines[5] = np.zeros_like(lines[5])
    with pytest.raises(bench.BenchError, match="do not align"):
        bench.word_latency(launches, ck250, lines, victim, 2, 14e-9, 0.8e-9)
    _, lines = lane_lines(start=21, rotation=3)
    with pytest.raises(bench.BenchError, match="no 250 MHz word"):
        bench.word_latency(launches, ck250, lines, victim, 2, 5.0e-9, 0.8e-9)


def test_a_missing_parameter_stops_the_model_bench(tmp_path, monkeypatch):
    found = dict(term_cmp=[1] * 16 + [0] * 16, pulse_even={0: [0.1] * 16})
    monkeypatch.setattr(bench.params, "measure",
                        lambda cfg, clock: (dict(found), {"error_slicer": "no trip"}))
    with pytest.raises(bench.BenchError, match="no trip"):
        bench.model_part(dict(folder=tmp_path, corner="typ"), bench.params.Clock())
    monkeypatch.setattr(bench.params, "measure", lambda cfg, clock: (dict(found), {}))
    monkeypatch.setattr(bench, "build", lambda folder: (_ for _ in ()).throw(
        bench.BenchError("reached the build")))
    with pytest.raises(bench.BenchError, match="reached the build"):
        bench.model_part(dict(folder=tmp_path, corner="typ"), bench.params.Clock())
