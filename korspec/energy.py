"""Supply power and energy per bit from current waveforms."""
import numpy as np


def average(t, x, start, stop):
    """Trapezoidal time average of x over [start, stop], interpolated at the ends."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.size < 2 or t.shape != x.shape:
        raise ValueError("t and x must be 1-D, of equal length, at least 2 points")
    if not (np.isfinite(t).all() and np.isfinite(x).all()):
        raise ValueError("t or x holds a NaN or infinity")
    if (np.diff(t) <= 0).any():
        raise ValueError("t must increase")
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start}..{stop} is empty or outside {t[0]}..{t[-1]}")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, x)], x[inside], [np.interp(stop, t, x)]))
    return float(np.trapezoid(values, times) / (stop - start))


def supply_power(t, currents, voltages, start, stop):
    """Average power drawn from each supply source, in W.

    CURRENTS maps a source name to its ngspice branch current (positive
    into the + terminal, so negative while the source delivers power) and
    VOLTAGES maps the same names to the source voltage (a number or an
    array on t). Power is -average(v i).
    """
    if not currents:
        raise ValueError("no supply currents")
    missing = set(currents) ^ set(voltages)
    if missing:
        raise ValueError(f"currents and voltages differ in {sorted(missing)}")
    t = np.asarray(t, dtype=float)
    power = {}
    for name, current in currents.items():
        voltage = np.broadcast_to(np.asarray(voltages[name], dtype=float), t.shape)
        power[name] = -average(t, voltage * np.asarray(current, dtype=float), start, stop)
    return power


def by_domain(power, domains):
    """Sum per-source powers into named domains (name -> list of sources).

    Every source must fall in exactly one domain.
    """
    seen = {}
    totals = {}
    for domain, names in domains.items():
        if isinstance(names, str):
            raise ValueError(f"domain {domain}: give a list of source names")
        for name in names:
            if name not in power:
                raise ValueError(f"domain {domain}: no source {name}")
            if name in seen:
                raise ValueError(f"source {name} is in {seen[name]} and {domain}")
            seen[name] = domain
        totals[domain] = float(sum(power[name] for name in names))
    left = sorted(set(power) - set(seen))
    if left:
        raise ValueError(f"sources in no domain: {left}")
    return totals


def energy_per_bit(power, bit_rate):
    """Energy per bit in J from a power in W and a bit rate in b/s."""
    if not bit_rate > 0:
        raise ValueError("bit rate must be positive")
    if not np.isfinite(power):
        raise ValueError("power is not finite")
    return float(power) / float(bit_rate)
