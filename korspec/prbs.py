"""PRBS generators."""
import numpy as np

# order: second tap of x^order + x^tap + 1
TAPS = {7: 6, 9: 5, 15: 14, 31: 28}


def prbs(order, length, seed=None):
    """PRBS of ORDER (7, 9, 15 or 31) as a 0/1 uint8 array of LENGTH bits.

    Fibonacci register: the new bit is s[order-1] xor s[tap-1]; it is shifted
    in at bit 0 and is also the output bit. SEED is the initial register
    state (all ones when None) and must not be zero.
    """
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}; choose from {sorted(TAPS)}")
    mask = (1 << order) - 1
    state = mask if seed is None else int(seed)
    if state <= 0 or state > mask:
        raise ValueError(f"PRBS{order} seed {seed} is outside 1..{mask}")
    length = int(length)
    if length < 0:
        raise ValueError("negative length")
    high = order - 1
    tap = TAPS[order] - 1
    out = np.empty(length, dtype=np.uint8)
    for index in range(length):
        bit = ((state >> high) ^ (state >> tap)) & 1
        state = ((state << 1) | bit) & mask
        out[index] = bit
    return out


def prbs7(length, seed=None):
    return prbs(7, length, seed)


def prbs9(length, seed=None):
    return prbs(9, length, seed)


def prbs15(length, seed=None):
    return prbs(15, length, seed)


def prbs31(length, seed=None):
    return prbs(31, length, seed)


def h1_stress(run=8, toggles=8):
    """A segment that stresses the look-ahead h1 path.

    Long runs put the most ISI on a lone bit of the other sign (the threshold
    choice matters most), and the alternating part flips the mux select
    every bit (the loop timing).
    """
    if run < 1 or toggles < 1:
        raise ValueError("run and toggles must be at least 1")
    segment = [0] * run + [1] + [1] * run + [0] + [0] * run + [1, 0] * toggles + [1] * run
    return np.array(segment, dtype=np.uint8)
