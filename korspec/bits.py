"""Sampling received lines and comparing them with the bits sent."""
from dataclasses import dataclass, field

import numpy as np


def sample(t, v, instants, threshold=0.0):
    """Decisions (0/1) of waveform (t, v) at INSTANTS against THRESHOLD."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if t.ndim != 1 or t.size < 2 or t.shape != v.shape:
        raise ValueError("t and v must be 1-D, of equal length, at least 2 points")
    if instants.ndim != 1 or instants.size == 0:
        raise ValueError("no sampling instants")
    threshold = np.broadcast_to(np.asarray(threshold, dtype=float), instants.shape)
    for name, array in (("t", t), ("v", v), ("instants", instants), ("threshold", threshold)):
        if not np.isfinite(array).all():
            raise ValueError(f"{name} holds a NaN or infinity")
    if (np.diff(t) <= 0).any():
        raise ValueError("t must increase")
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise ValueError("an instant falls outside the waveform")
    return (np.interp(instants, t, v) > threshold).astype(np.uint8)


@dataclass
class Comparison:
    aligned: bool        # a fit within max_error_ratio was found
    errors: int          # errors at the fit; every compared bit when not aligned
    bits: int            # bits compared
    start: int           # index in sent of the first bit of the first frame
    rotation: int        # line positions are (order + rotation) % stride
    best_errors: int     # errors at the best fit, aligned or not
    line_errors: list = field(default_factory=list)


def _as_bits(array, name):
    array = np.asarray(array)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.isin(array, (0, 1)).all():
        raise ValueError(f"{name} must hold only 0 and 1")
    return array.astype(np.uint8)


def compare(sent, lines, stride=1, order=None, window=None, max_error_ratio=0.05, rotate=True):
    """Align received LINES with SENT and count errors.

    Line j's i-th bit is taken as sent[start + p_j + stride*i], with the line
    positions p_j = (order[j] + rotation) % stride: the order is fixed by
    design and the rotation is free because dividers start in any state.
    With ROTATE false the positions are the order itself.
    Every start in range(window) and every rotation is tried on the same
    number of bits; the fewest errors wins. A best fit with more than
    max_error_ratio of the bits wrong is reported as not aligned, with
    errors = bits.
    """
    sent = _as_bits(sent, "sent")
    if isinstance(lines, np.ndarray) and lines.ndim == 1:
        lines = [lines]
    lines = [_as_bits(line, f"line {j}") for j, line in enumerate(lines)]
    if not lines:
        raise ValueError("no received lines")
    stride = int(stride)
    if stride < 1:
        raise ValueError("stride must be at least 1")
    order = np.arange(len(lines)) if order is None else np.asarray(order, dtype=int)
    if order.shape != (len(lines),) or (order < 0).any() or (order >= stride).any():
        raise ValueError("order needs one position in 0..stride-1 for each line")
    if len(set(order.tolist())) != len(order):
        raise ValueError("two lines share a position")
    window = sent.size if window is None else int(window)
    if window < 1:
        raise ValueError("window must be at least 1")

    # same bit count for every candidate: the last one must still fit in sent
    room = sent.size - (window - 1) - (stride - 1)
    usable = max((room + stride - 1) // stride, 0)
    lines = [line[:usable] for line in lines]
    bits = sum(line.size for line in lines)
    if bits == 0:
        raise ValueError("sent is too short for this window")

    rotations = range(stride) if rotate and len(lines) > 1 else range(1)
    best = None
    for rotation in rotations:
        positions = (order + rotation) % stride
        for start in range(window):
            counts = [int(np.count_nonzero(sent[start + p + stride * np.arange(line.size)] != line))
                      for p, line in zip(positions, lines)]
            total = sum(counts)
            if best is None or total < best[0]:
                best = (total, start, rotation, counts)
    total, start, rotation, counts = best
    aligned = total <= max_error_ratio * bits
    return Comparison(aligned=aligned, errors=total if aligned else bits, bits=bits,
                      start=start, rotation=rotation, best_errors=total, line_errors=counts)
