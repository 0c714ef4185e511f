"""Inner eye at the slicer's sampling instants, against each bit's selected threshold."""
from dataclasses import dataclass

import numpy as np


@dataclass
class Eye:
    height: float   # V, 2 min(upper, -lower)
    upper: float    # V, lowest one minus its threshold
    lower: float    # V, highest zero minus its threshold (negative when open)
    width: float    # UI, span around the instants where both margins stay positive
    left: float     # UI, offset of the left edge from the instants
    right: float    # UI, offset of the right edge


def speculative_thresholds(bits, h1, previous=0):
    """Threshold each bit is decided against: +h1 after a one, -h1 after a zero."""
    bits = np.asarray(bits)
    before = np.concatenate(([previous], bits[:-1]))
    return np.where(before == 1, h1, -h1).astype(float)


def _check(t, v, ui, instants, bits, thresholds):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    instants = np.asarray(instants, dtype=float)
    bits = np.asarray(bits)
    if t.ndim != 1 or t.size < 2 or t.shape != v.shape:
        raise ValueError("t and v must be 1-D, of equal length, at least 2 points")
    if instants.ndim != 1 or instants.size == 0 or instants.shape != bits.shape:
        raise ValueError("instants and bits must be 1-D, non-empty and of equal length")
    thresholds = np.broadcast_to(np.asarray(thresholds, dtype=float), bits.shape)
    for name, array in (("t", t), ("v", v), ("instants", instants), ("thresholds", thresholds)):
        if not np.isfinite(array).all():
            raise ValueError(f"{name} holds a NaN or infinity")
    if (np.diff(t) <= 0).any():
        raise ValueError("t must increase")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    if bits.min() == bits.max():
        raise ValueError("an eye needs both ones and zeros")
    if not ui > 0:
        raise ValueError("ui must be positive")
    return t, v, instants, bits.astype(bool), thresholds


def closing(t, v, instant, threshold, sign, reach):
    """First offset from INSTANT, towards REACH (signed), at which
    sign (v - threshold) stops being positive; None if it stays positive.
    The waveform is linear between its samples, so the edge is exact for it."""
    end = instant + reach
    low, high = sorted((instant, end))
    inside = t[np.searchsorted(t, low, "right"):np.searchsorted(t, high, "left")]
    times = np.concatenate(([instant], inside[::-1] if reach < 0 else inside, [end]))
    margin = sign * (np.interp(times, t, v) - threshold)
    shut = np.flatnonzero(margin <= 0)
    if shut.size == 0:
        return None
    j = shut[0]
    if j == 0:
        return 0.0
    a, b = margin[j - 1], margin[j]
    return float(times[j - 1] + a / (a - b) * (times[j] - times[j - 1]) - instant)


def eye(t, v, ui, instants, bits, thresholds=0.0, span=2.5):
    """Eye of waveform (t, v) read at INSTANTS, each bit against its own threshold.

    The edges are searched over SPAN UI centred on the instants. A closed eye
    gives a height of zero or less and zero width.
    """
    t, v, instants, ones, thresholds = _check(t, v, ui, instants, bits, thresholds)
    half = span * ui / 2
    if not half > 0:
        raise ValueError("span must be positive")
    if instants.min() - half < t[0] or instants.max() + half > t[-1]:
        raise ValueError("the search runs outside the waveform")

    sign = np.where(ones, 1.0, -1.0)
    margin = sign * (np.interp(instants, t, v) - thresholds)
    upper, lower = margin[ones].min(), -margin[~ones].min()
    height = 2 * min(upper, -lower)
    if height <= 0:
        return Eye(float(height), float(upper), float(lower), 0.0, 0.0, 0.0)

    edges = {}
    for side in (-1, 1):
        found = [closing(t, v, x, level, s, side * half)
                 for x, level, s in zip(instants, thresholds, sign)]
        found = [abs(x) for x in found if x is not None]
        if not found:
            raise ValueError("the eye is still open at the end of the search; widen span")
        edges[side] = side * min(found)
    return Eye(height=float(height), upper=float(upper), lower=float(lower),
               width=float((edges[1] - edges[-1]) / ui), left=float(edges[-1] / ui),
               right=float(edges[1] / ui))
