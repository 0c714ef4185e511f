"""Tests of the latch timing and output delay measurements."""
import numpy as np
import pytest

from korspec import timing

T = np.arange(0, 8e-9, 1e-12)
VDD = 1.2
HALF = VDD / 2


def square(period, delay, edge=20e-12):
    """0..VDD clock, high first from DELAY, linear edges centred on the crossings."""
    phase = ((T - delay) % period) / period
    v = np.where(phase < 0.5, VDD, 0.0)
    return np.convolve(v, np.ones(int(edge / 1e-12)) / int(edge / 1e-12), mode="same")


def steps(changes, first=0):
    """0/VDD data that toggles at CHANGES (20 ps edges)."""
    bits = np.zeros(T.shape)
    state = first
    last = 0
    for c in sorted(changes):
        bits[(T >= last) & (T < c)] = state
        state = 1 - state
        last = c
    bits[T >= last] = state
    v = bits * VDD
    return np.convolve(v, np.ones(20) / 20, mode="same")


def test_crossings_known_times():
    v = square(1e-9, 0.25e-9)
    up = timing.crossings(T, v, HALF, True)
    down = timing.crossings(T, v, HALF, False)
    assert up[0] == pytest.approx(0.25e-9, abs=2e-12)
    assert down[0] == pytest.approx(0.75e-9, abs=2e-12)


def latch_case(q_shift=0.0, clk_shift=0.0, skew=0.0):
    """A latch open while clk is high; d toggles every 1 ns at 0.3 ns into the
    1 ns clock period (clock falls at 0.5 ns + k ns); q follows d 60 ps later."""
    clk = square(1e-9, clk_shift)
    clkb = VDD - square(1e-9, clk_shift + skew)
    changes = [0.3e-9 + k * 1e-9 for k in range(1, 7)]
    d = steps(changes)
    q = steps([c + 60e-12 + q_shift for c in changes])
    return d, q, clk, clkb


def test_latch_timing_known_answer():
    d, q, clk, clkb = latch_case()
    r = timing.latch_timing(T, d, q, clk, clkb, HALF, start=1e-9, stop=7e-9)
    # q moves at 0.36 ns into the period, the clock closes at 0.5: set-up 140 ps;
    # d next moves at 1.3, 800 ps after the close
    assert r.setup.min() == pytest.approx(140e-12, abs=3e-12)
    assert r.hold.min() == pytest.approx(800e-12, abs=3e-12)
    assert r.closings >= 5


def test_latch_timing_follows_a_shifted_clock():
    d, q, clk, clkb = latch_case(clk_shift=-100e-12)
    r = timing.latch_timing(T, d, q, clk, clkb, HALF, start=1e-9, stop=7e-9)
    assert r.setup.min() == pytest.approx(40e-12, abs=3e-12)
    assert r.hold.min() == pytest.approx(900e-12, abs=3e-12)


def test_late_output_gives_negative_setup():
    # q crosses 260 ps after d, 60 ps after the latch has closed
    d, q, clk, clkb = latch_case(q_shift=200e-12)
    r = timing.latch_timing(T, d, q, clk, clkb, HALF, start=1e-9, stop=7e-9)
    assert r.setup.min() == pytest.approx(-60e-12, abs=3e-12)


def test_clock_skew_reads_pessimistic_both_ways():
    # clkb rises 30 ps after clk falls: set-up from the earlier, hold from the later
    d, q, clk, clkb = latch_case(skew=30e-12)
    r = timing.latch_timing(T, d, q, clk, clkb, HALF, start=1e-9, stop=7e-9)
    assert r.setup.min() == pytest.approx(140e-12, abs=3e-12)
    assert r.hold.min() == pytest.approx(770e-12, abs=3e-12)
    d, q, clk, clkb = latch_case(skew=-30e-12)
    r = timing.latch_timing(T, d, q, clk, clkb, HALF, start=1e-9, stop=7e-9)
    assert r.setup.min() == pytest.approx(110e-12, abs=3e-12)
    assert r.hold.min() == pytest.approx(800e-12, abs=3e-12)


def test_stuck_output_gives_no_setup():
    d, q, clk, clkb = latch_case()
    r = timing.latch_timing(T, d, np.zeros_like(q), clk, clkb, HALF, start=1e-9, stop=7e-9)
    assert r.setup.size == 0


def test_latch_timing_refuses_garbled_input():
    d, q, clk, clkb = latch_case()
    with pytest.raises(ValueError):
        timing.latch_timing(T, d, q[:-5], clk, clkb, HALF)
    bad = d.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        timing.latch_timing(T, bad, q, clk, clkb, HALF)
    with pytest.raises(ValueError):
        timing.latch_timing(T, d, q, clk, np.zeros_like(clkb), HALF)


def test_output_delays_known_answer_both_orders():
    ck = square(4e-9, 1e-9)
    early = steps([1.05e-9, 5.05e-9])
    late = steps([1.18e-9, 5.18e-9])
    for outputs in ([early, late], [late, early]):
        delays = timing.output_delays(T, outputs, ck, HALF)
        assert delays.min() == pytest.approx(50e-12, abs=3e-12)
        assert delays.max() == pytest.approx(180e-12, abs=3e-12)


def test_output_delays_need_a_change():
    ck = square(4e-9, 1e-9)
    with pytest.raises(ValueError):
        timing.output_delays(T, [np.zeros_like(T)], ck, HALF)
    with pytest.raises(ValueError):
        timing.output_delays(T, [steps([2e-9])], np.zeros_like(T), HALF)
