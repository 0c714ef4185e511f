"""NRZ and clock sources as PWL points for ngspice."""
from pathlib import Path

import numpy as np


def _bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    return bits.astype(np.uint8)


def nrz(bits, ui, edge, high, low, start=0.0, initial=None):
    """PWL points of an NRZ waveform, an (n, 2) array of (t, v) rows.

    Bit k holds HIGH (1) or LOW (0) over [start + k ui, start + (k+1) ui].
    Each change is a 0-100 % linear ramp of EDGE seconds centred on the bit
    boundary, so the 50 % crossing falls exactly on it. The first level is
    held from t = 0, or with INITIAL given, the waveform sits at INITIAL
    until an edge centred on START; the last level is held to the end of
    the last bit.

    Start an AC-coupled channel at its mid level (initial = (high + low) / 2):
    the operating point charges the coupling capacitors to the first value.
    """
    bits = _bits(bits)
    if not ui > 0:
        raise ValueError("ui must be positive")
    if not 0 < edge < ui:
        raise ValueError("edge must be between 0 and ui")
    if start < 0:
        raise ValueError("start must not be negative")
    levels = np.where(bits == 1, float(high), float(low))
    times = [0.0]
    values = [levels[0]]
    if initial is not None:
        if start <= edge / 2:
            raise ValueError("start must leave room for the first edge")
        times = [0.0, start - edge / 2, start + edge / 2]
        values = [float(initial), float(initial), levels[0]]
    for index in np.flatnonzero(np.diff(bits)) + 1:
        boundary = start + index * ui
        times += [boundary - edge / 2, boundary + edge / 2]
        values += [levels[index - 1], levels[index]]
    end = start + bits.size * ui
    if end > times[-1]:
        times.append(end)
        values.append(levels[-1])
    return np.column_stack((times, values))


def clock(period, edge, high, low, cycles, start=0.0):
    """Trapezoid clock: CYCLES periods, high first from START."""
    if int(cycles) < 1:
        raise ValueError("cycles must be at least 1")
    return nrz([1, 0] * int(cycles), period / 2, edge, high, low, start)


def _points(points):
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or points.shape[0] < 2:
        raise ValueError("points must be (t, v) rows, at least 2")
    if not np.isfinite(points).all():
        raise ValueError("points hold a NaN or infinity")
    if (np.diff(points[:, 0]) <= 0).any():
        raise ValueError("PWL times must increase")
    return points


def spice_pwl(points, per_line=4):
    """`PWL(t v ...)` text for a source line, with continuation lines."""
    pairs = [f"{t:.12g} {v:.9g}" for t, v in _points(points)]
    rows = [" ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def source_line(element, plus, minus, points):
    """A voltage source `element plus minus PWL(...)`."""
    return f"{element} {plus} {minus} {spice_pwl(points)}"


def differential_subckt(name, points, common=0.0):
    """Subcircuit NAME (ports p n gnd) driving common +- v/2 on p and n."""
    points = _points(points)
    t, v = points[:, 0], points[:, 1]
    return "\n".join([
        f".subckt {name} p n gnd",
        source_line("vp", "p", "gnd", np.column_stack((t, common + v / 2))),
        source_line("vn", "n", "gnd", np.column_stack((t, common - v / 2))),
        f".ends {name}",
        "",
    ])


def write_subckt(path, name, points, common=0.0):
    """Write differential_subckt() to PATH for a deck to .include."""
    path = Path(path)
    path.write_text(f"* {name} PWL source\n" + differential_subckt(name, points, common))
    return path


def write_points(path, t, *columns):
    """Write time and value columns for XSPICE's filesource.

    ngspice 45 refuses `PWL file=...` on a V source, while filesource reads
    this file (plain exponents only: it does not take SI suffixes).
    """
    t = np.asarray(t, dtype=float)
    data = [t] + [np.asarray(c, dtype=float) for c in columns]
    if not columns or any(c.shape != t.shape for c in data):
        raise ValueError("need value columns of the same length as t")
    if (np.diff(t) <= 0).any():
        raise ValueError("times must increase")
    path = Path(path)
    np.savetxt(path, np.column_stack(data), fmt="%.12e")
    return path
