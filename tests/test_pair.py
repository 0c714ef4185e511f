"""Tests of the pair bench's bit decision and figures, on made-up waveforms."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("pair", ROOT / "benches" / "pair.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PS = 1e-12
UI = bench.UI


def steps(t, changes, first, swing, ramp=4 * PS):
    """A wave at +-swing that moves to each new level with a short ramp."""
    points = [(t[0], first)]
    level = first
    for time, new in changes:
        if new != level:
            points += [(time - ramp / 2, level), (time + ramp / 2, new)]
            level = new
    points.append((t[-1], level))
    times, values = zip(*points)
    return np.interp(t, times, values)


def loop(bits, mux_delay=-10 * PS, out_delay=12 * PS, wrong=(), swapped=False):
    """Clock, mux outputs and retime outputs of a loop that decides BITS.

    Bit n is sampled at n UI: phase O (even n) on the rising clock, phase E on the
    falling one. Each phase's mux moves MUX_DELAY after the sample and its retime
    output OUT_DELAY after it; bits in WRONG are held inverted. SWAPPED inverts phase
    E's mux output, as a select on the wrong slicer would on changes of bit.
    """
    t = np.arange(0, (len(bits) + 3) * UI, 0.5 * PS)
    clock = np.sin(np.pi * t / UI)
    muxes, outputs = [], []
    for phase in (0, 1):
        own = [n for n in range(len(bits)) if n % 2 == phase]
        held = [bits[n] ^ (n in wrong) for n in own]
        sign = -1 if swapped and phase == 1 else 1
        muxes.append(steps(t, [(n * UI + mux_delay, sign * (2 * bits[n] - 1)) for n in own],
                           -sign, 0.3))
        outputs.append(steps(t, [(n * UI + out_delay, 2 * h - 1) for n, h in zip(own, held)],
                             -1, 0.3))
    times = np.arange(len(bits)) * UI
    return t, clock, muxes, outputs, times


def test_retime_edges_follow_the_phase():
    rises = np.array([0, 2, 4, 6]) * UI
    falls = np.array([1, 3, 5, 7]) * UI
    assert bench.retime_edges(rises, falls, 2 * UI + 3 * PS, 0) == pytest.approx(
        (2 * UI, 3 * UI, 4 * UI))
    assert bench.retime_edges(rises, falls, 3 * UI, 1) == pytest.approx((3 * UI, 4 * UI, 5 * UI))
    assert bench.retime_edges(rises, falls, 7 * UI, 1) is None
    assert bench.retime_edges(rises, falls, 20 * UI, 0) is None


def test_held_bit_needs_half_the_swing():
    t = np.array([0.0, 1.0])
    assert bench.held_bit(t, np.array([0.3, 0.3]), 0.5) == 1
    assert bench.held_bit(t, np.array([-0.3, -0.3]), 0.5) == 0
    assert bench.held_bit(t, np.array([0.1, 0.1]), 0.5) == -1


def test_right_loop_has_no_errors():
    bits = [int(b) for b in bench.prbs(7, 140, seed=bench.SEED)]
    t, clock, muxes, outputs, times = loop(bits)
    rows = bench.decide(t, clock, muxes, outputs, times, bits, 8, 128)
    found = bench.figures(rows)
    assert found["errors"] == 0
    assert found["bits"] == 128
    assert found["slack"] == pytest.approx(UI - 12 * PS, abs=0.5 * PS)
    assert found["mux_slack"] == pytest.approx(UI + 10 * PS, abs=0.5 * PS)
    assert found["cq"] == pytest.approx(12 * PS, abs=0.5 * PS)


def test_wrong_held_bits_are_counted():
    bits = [int(b) for b in bench.prbs(7, 140, seed=bench.SEED)]
    t, clock, muxes, outputs, times = loop(bits, wrong={20, 33, 100})
    rows = bench.decide(t, clock, muxes, outputs, times, bits, 8, 128)
    assert bench.figures(rows)["errors"] == 3
    assert sorted(rows[rows[:, 5] != rows[:, 6], 0].astype(int)) == [20, 33, 100]


def test_an_output_two_ui_late_is_read_wrong():
    # each bit reaches the output only after its latch has reopened
    bits = [int(b) for b in bench.prbs(7, 140, seed=bench.SEED)]
    t, clock, muxes, outputs, times = loop(bits, out_delay=2.2 * UI)
    rows = bench.decide(t, clock, muxes, outputs, times, bits, 8, 128)
    assert bench.figures(rows)["errors"] > 0


def test_late_mux_and_output_shrink_the_slacks():
    bits = [int(b) for b in bench.prbs(7, 140, seed=bench.SEED)]
    t, clock, muxes, outputs, times = loop(bits, mux_delay=40 * PS, out_delay=50 * PS)
    rows = bench.decide(t, clock, muxes, outputs, times, bits, 8, 128)
    assert bench.loop_slack(rows, 7) == pytest.approx(UI - 40 * PS, abs=0.5 * PS)
    assert bench.loop_slack(rows) == pytest.approx(UI - 50 * PS, abs=0.5 * PS)


def test_moves_after_the_closing_edge_give_negative_slacks():
    bits = [int(b) for b in bench.prbs(7, 140, seed=bench.SEED)]
    t, clock, muxes, outputs, times = loop(bits, mux_delay=UI + 7 * PS, out_delay=UI + 20 * PS)
    rows = bench.decide(t, clock, muxes, outputs, times, bits, 8, 128)
    assert bench.loop_slack(rows, 7) == pytest.approx(-7 * PS, abs=0.5 * PS)
    assert bench.loop_slack(rows) == pytest.approx(-20 * PS, abs=0.5 * PS)


def test_mux_output_that_never_shows_the_sent_bit_gives_minus_one_ui():
    bits = [int(b) for b in bench.prbs(7, 140, seed=bench.SEED)]
    t, clock, muxes, outputs, times = loop(bits, swapped=True)
    rows = bench.decide(t, clock, muxes, outputs, times, bits, 8, 128)
    assert bench.loop_slack(rows, 7) == pytest.approx(-UI, abs=0.5 * PS)


def test_clock_to_q_is_read_from_the_opening_edge():
    bits = [int(b) for b in bench.prbs(7, 140, seed=bench.SEED)]
    t, clock, muxes, outputs, times = loop(bits, mux_delay=5 * PS, out_delay=17 * PS)
    rows = bench.decide(t, clock, muxes, outputs, times, bits, 8, 128)
    assert bench.clock_to_q(rows) == pytest.approx(17 * PS, abs=0.5 * PS)


def test_an_output_that_never_moves_fails():
    bits = [int(b) for b in bench.prbs(7, 140, seed=bench.SEED)]
    t, clock, muxes, outputs, times = loop(bits)
    outputs = [np.full_like(t, -0.3), np.full_like(t, 0.3)]
    rows = bench.decide(t, clock, muxes, outputs, times, bits, 8, 128)
    with pytest.raises(bench.BenchError, match="no retime output moved"):
        bench.clock_to_q(rows)


def test_fewer_than_127_bits_fail():
    bits = [int(b) for b in bench.prbs(7, 130, seed=bench.SEED)]
    t, clock, muxes, outputs, times = loop(bits)
    rows = bench.decide(t, clock, muxes, outputs, times, bits, 8, 128)
    assert rows.shape[0] == 122
    with pytest.raises(bench.BenchError, match="fewer than 127"):
        bench.figures(rows)


def test_a_stopped_clock_leaves_bits_out():
    bits = [int(b) for b in bench.prbs(7, 140, seed=bench.SEED)]
    t, clock, muxes, outputs, times = loop(bits)
    clock = np.where(t > 100 * UI, -1.0, clock)
    rows = bench.decide(t, clock, muxes, outputs, times, bits, 8, 128)
    assert rows.shape[0] < 127
    with pytest.raises(bench.BenchError):
        bench.figures(rows)


def test_fewer_than_127_bits_to_send_fail(monkeypatch):
    monkeypatch.setattr(bench, "COMPARED_BITS", 100)
    with pytest.raises(bench.BenchError, match="fewer than 127"):
        bench.sent_bits()


def test_buffer_delay_per_edge():
    start = 2500 * PS
    rises = start + 2 * UI * np.arange(8) + 9 * PS
    falls = start + UI + 2 * UI * np.arange(8) + 11 * PS
    assert bench.buffer_delay(rises, falls, start, 8) == pytest.approx((9 * PS, 11 * PS))


def test_buffer_delay_with_a_missing_edge_fails():
    start = 2500 * PS
    rises = start + 2 * UI * np.arange(8) + 9 * PS
    falls = start + UI + 2 * UI * np.arange(7) + 11 * PS
    with pytest.raises(bench.BenchError, match="0 slicer clock crossings"):
        bench.buffer_delay(rises, falls, start, 8)
