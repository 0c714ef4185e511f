"""Pulse responses by least squares over a data run."""
from dataclasses import dataclass

import numpy as np


@dataclass
class Fit:
    victim: dict        # lag -> V per symbol of +-1
    aggressor: dict     # lag -> V per aggressor symbol of +-1
    offset: float       # V
    residual: float     # V rms left after the fit
    samples: int


def _symbols(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D sequence")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError(f"{name} must hold only 0 and 1")
    return 2.0 * bits - 1.0


def pulses(y, index, victim, aggressor=None, pre=1, post=8, aggressor_lags=(-4, 8)):
    """Fit y = sum_k p[k] a[n-k] + sum_k x[k] g[n-k] + c.

    Y[i] is the summer output sampled for symbol INDEX[i]; a and g are the
    victim's and aggressor's sent bits as +-1. Victim lags run from -PRE to
    POST, aggressor lags over AGGRESSOR_LAGS inclusive. Samples whose lags
    fall outside the sent bits are dropped.
    """
    y = np.asarray(y, dtype=float)
    index = np.asarray(index, dtype=int)
    if y.ndim != 1 or y.shape != index.shape or y.size == 0:
        raise ValueError("y and index must be 1-D, non-empty and of equal length")
    if not np.isfinite(y).all():
        raise ValueError("y holds a NaN or infinity")
    a = _symbols(victim, "victim")
    g = _symbols(aggressor, "aggressor") if aggressor is not None else None
    if g is not None and g.size != a.size:
        raise ValueError("victim and aggressor must be of equal length")
    lags = list(range(-pre, post + 1))
    alags = list(range(aggressor_lags[0], aggressor_lags[1] + 1)) if g is not None else []
    low = max(lags + alags)
    high = min(lags + alags)
    keep = (index - low >= 0) & (index - high < a.size)
    y, index = y[keep], index[keep]
    columns = [a[index - k] for k in lags] + [g[index - k] for k in alags]
    columns.append(np.ones(index.size))
    matrix = np.column_stack(columns)
    if index.size < 2 * matrix.shape[1]:
        raise ValueError(f"{index.size} samples for {matrix.shape[1]} unknowns: too few")
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError("the sent bits do not separate every lag")
    solution, *_ = np.linalg.lstsq(matrix, y, rcond=None)
    residual = float(np.sqrt(np.mean((y - matrix @ solution) ** 2)))
    victim_fit = {k: float(v) for k, v in zip(lags, solution[:len(lags)])}
    aggressor_fit = {k: float(v) for k, v in zip(alags, solution[len(lags):-1])}
    return Fit(victim=victim_fit, aggressor=aggressor_fit, offset=float(solution[-1]),
               residual=residual, samples=int(index.size))
