"""Largest voltage between any two terminals of each thin-oxide device."""
import numpy as np


def terminal_pairs(devices):
    """Unique net pairs over all devices (ground as '0'), and each device's pair indices."""
    pairs, index, per_device = [], {}, []
    for device in devices:
        nets = list(dict.fromkeys(device.nodes))
        mine = []
        for i in range(len(nets)):
            for j in range(i + 1, len(nets)):
                key = tuple(sorted((nets[i], nets[j])))
                if key not in index:
                    index[key] = len(pairs)
                    pairs.append(key)
                mine.append(index[key])
        per_device.append(mine)
    return pairs, per_device


def worst(devices, blocks, column, start=0.0):
    """Each device's largest |v(a) - v(b)| over its terminal pairs, from START on.

    BLOCKS yields row blocks of (time, columns...); COLUMN maps a net to its column
    (ground, '0', is 0 V). Returns an array in the order of DEVICES.
    """
    if not devices:
        raise ValueError("no devices")
    pairs, per_device = terminal_pairs(devices)
    nets = sorted({n for pair in pairs for n in pair if n != "0"})
    missing = [n for n in nets if n not in column]
    if missing:
        raise ValueError(f"{len(missing)} nets not saved, e.g. {missing[:3]}")
    position = {n: k for k, n in enumerate(nets)}
    zero = len(nets)
    a = np.array([position.get(p[0], zero) for p in pairs])
    b = np.array([position.get(p[1], zero) for p in pairs])
    take = np.array([column[n] for n in nets], dtype=int)
    largest = np.full(len(pairs), -np.inf)
    seen = False
    for block in blocks:
        block = np.asarray(block, dtype=float)
        rows = block[block[:, 0] >= start]
        if rows.size == 0:
            continue
        if not np.isfinite(rows).all():
            raise ValueError("a waveform holds a NaN or infinity")
        seen = True
        v = np.concatenate([rows[:, take], np.zeros((rows.shape[0], 1))], axis=1)
        largest = np.maximum(largest, np.abs(v[:, a] - v[:, b]).max(axis=0))
    if not seen:
        raise ValueError("no samples after the start time")
    return np.array([largest[m].max() if m else 0.0 for m in per_device])
