"""Inner eye around each bit's selected threshold."""
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, minimize_scalar


@dataclass
class Eye:
    height: float       # V, at the best offset
    upper: float        # V, lowest one above its threshold there
    lower: float        # V, highest zero above its threshold there (negative when open)
    width: float        # UI, open span around the best offset
    centre: float       # UI, best offset from the nominal instants
    left: float         # UI, offset of the left edge
    right: float        # UI, offset of the right edge
    offsets: np.ndarray  # UI, scan grid
    opening: np.ndarray  # V, opening on the grid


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


def eye(t, v, ui, instants, bits, thresholds=0.0, span=1.5, steps=32):
    """Inner eye of waveform (t, v) over the bits at INSTANTS.

    At each offset the opening is the lowest one minus the highest zero, each
    taken after subtracting that bit's own threshold. The scan covers SPAN UI
    centred on the instants with STEPS points a UI; the best offset and both
    edges are then refined on the interpolated waveform, so they do not sit
    on the grid. A closed eye gives a negative height and zero width.
    The height is a distance, so a common offset does not change it; UPPER
    and LOWER show where the thresholds sit (upper > 0 > lower when they
    lie inside the eye).
    """
    t, v, instants, ones, thresholds = _check(t, v, ui, instants, bits, thresholds)
    half = span * ui / 2
    if instants.min() - half < t[0] or instants.max() + half > t[-1]:
        raise ValueError("the scan runs outside the waveform")

    def margins(offset):
        relative = np.interp(instants + offset, t, v) - thresholds
        return relative[ones].min(), relative[~ones].max()

    def opening(offset):
        upper, lower = margins(offset)
        return upper - lower

    count = max(int(round(span * steps)), 2)
    grid = np.linspace(-half, half, count + 1)
    values = np.array([opening(x) for x in grid])

    best = int(np.argmax(values))
    centre, height = grid[best], values[best]
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, count)]
    refined = minimize_scalar(lambda x: -opening(x), bounds=(low, high), method="bounded",
                              options={"xatol": ui * 1e-6})
    if -refined.fun > height:
        centre, height = refined.x, -refined.fun

    if height <= 0:
        left = right = centre
    else:
        closed = values <= 0
        below = np.flatnonzero(closed & (grid < centre))
        above = np.flatnonzero(closed & (grid > centre))
        if below.size == 0 or above.size == 0:
            raise ValueError("the eye is still open at the end of the scan; widen span")
        j, k = below[-1], above[0]
        tolerance = ui * 1e-9
        left = brentq(opening, grid[j], min(grid[j + 1], centre), xtol=tolerance)
        right = brentq(opening, max(grid[k - 1], centre), grid[k], xtol=tolerance)
    upper, lower = margins(centre)
    return Eye(height=float(height), upper=float(upper), lower=float(lower), width=float((right - left) / ui), centre=float(centre / ui),
               left=float(left / ui), right=float(right / ui), offsets=grid / ui, opening=values)
