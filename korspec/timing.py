"""Latch timing read at the latch's own clock pins, and output delays after a clock edge."""
from dataclasses import dataclass

import numpy as np


def _wave(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size < 2 or t.shape != v.shape:
        raise ValueError("t and v must be 1-D, of equal length, at least 2 points")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("a waveform holds a NaN or infinity")
    if (np.diff(t) <= 0).any():
        raise ValueError("t must increase")
    return t, v


def crossings(t, v, level, rising):
    """Times at which V crosses LEVEL upwards (rising) or downwards, interpolated."""
    t, v = _wave(t, v)
    x = v - level
    if rising:
        idx = np.flatnonzero((x[:-1] < 0) & (x[1:] >= 0))
    else:
        idx = np.flatnonzero((x[:-1] > 0) & (x[1:] <= 0))
    return t[idx] - x[idx] * (t[idx + 1] - t[idx]) / (x[idx + 1] - x[idx])


def all_crossings(t, v, level):
    return np.sort(np.concatenate([crossings(t, v, level, True),
                                   crossings(t, v, level, False)]))


@dataclass
class LatchTiming:
    setup: np.ndarray     # per capture with a new bit: early closing edge - last q crossing
    hold: np.ndarray      # per capture: next d crossing - late closing edge
    closings: int         # closing edges inside the span


def latch_timing(t, d, q, clk, clkb, level, start=None, stop=None):
    """Set-up and hold of a transmission-gate latch that is open while CLK is high
    (CLKB low), read at its own clock pins.

    The latch is closed only when both gates are off, so each closing edge is a
    pair: CLK falling and CLKB rising. Set-up runs from the latch's last output
    crossing while open to the earlier of the pair (the output closes the latch's
    loop, so a bit is held only once it has reached it); an output crossing while
    the latch is shut belongs to a late capture and gives a negative set-up. Hold
    runs from the later of the pair to the next crossing of d. Both readings are
    the pessimistic ones. Closing edges between START and STOP count.
    """
    t, d = _wave(t, d)
    _, q = _wave(t, q)
    _, clk = _wave(t, clk)
    _, clkb = _wave(t, clkb)
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    falls = crossings(t, clk, level, False)
    rises = crossings(t, clk, level, True)
    b_rises = crossings(t, clkb, level, True)
    b_falls = crossings(t, clkb, level, False)
    d_cross = all_crossings(t, d, level)
    q_cross = all_crossings(t, q, level)
    if b_rises.size == 0 or b_falls.size == 0:
        raise ValueError("the complementary clock never switches")

    def nearest(edges, at):
        return edges[np.argmin(np.abs(edges - at))]

    setup, hold, count = [], [], 0
    for fall in falls[(falls >= start) & (falls <= stop)]:
        partner = nearest(b_rises, fall)
        early, late = min(fall, partner), max(fall, partner)
        before = rises[rises < early]
        after = rises[rises > late]
        if before.size == 0 or after.size == 0:
            continue
        opened = max(before[-1], nearest(b_falls, before[-1]))
        reopened = min(after[0], nearest(b_falls, after[0]))
        count += 1
        moved = q_cross[(q_cross > opened) & (q_cross < reopened)]
        if moved.size:
            setup.append(early - moved[-1])
        later = d_cross[d_cross > late]
        if later.size:
            hold.append(later[0] - late)
    return LatchTiming(np.array(setup), np.array(hold), count)


def output_delays(t, outputs, clock, level, start=None, stop=None):
    """Delay of every output crossing after the last rising CLOCK crossing before it.

    Returns the delays of all outputs together, in seconds.
    """
    t, clock = _wave(t, clock)
    edges = crossings(t, clock, level, True)
    if edges.size < 2:
        raise ValueError("fewer than two rising clock edges")
    start = edges[0] if start is None else max(start, edges[0])
    stop = t[-1] if stop is None else stop
    delays = []
    for v in outputs:
        _, v = _wave(t, v)
        moves = all_crossings(t, v, level)
        moves = moves[(moves > start) & (moves <= stop)]
        if moves.size == 0:
            continue
        last = edges[np.searchsorted(edges, moves, side="right") - 1]
        delays.append(moves - last)
    if not delays:
        raise ValueError("no output changed inside the span")
    return np.concatenate(delays)
