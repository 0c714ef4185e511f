"""Termination calibration as the logic does it: a binary search on term_cal's comparator."""

BITS = 5
CODES = 1 << BITS
MIDDLE = CODES // 2


class CalibrationError(RuntimeError):
    pass


def logic_levels(volts, vdd):
    """Comparator outputs (volts, by code) as 0 or 1. A level between 20 % and 80 %
    of vdd is no logic level, and a missing code is no reading: both raise."""
    if sorted(volts) != list(range(CODES)):
        missing = sorted(set(range(CODES)) - set(volts))
        raise CalibrationError(f"comparator read at {len(volts)} of {CODES} codes "
                               f"(missing {missing[:8]})")
    levels = {}
    for code, v in volts.items():
        if v > 0.8 * vdd:
            levels[code] = 1
        elif v < 0.2 * vdd:
            levels[code] = 0
        else:
            raise CalibrationError(f"comparator at code {code} reads {v:.3f} V, "
                                   f"no logic level at vdd = {vdd:.3f} V")
    return levels


def search(cmp):
    """Binary search over the five bits, most significant first: each bit is set, and
    kept while cmp still reads 1 (the replica above its target). Returns the code and
    whether it failed, that is, ended at 0 or 31 with cmp asking to go further."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if cmp[trial] == 1:
            code = trial
    failed = (code == CODES - 1 and cmp[code] == 1) or (code == 0 and cmp[0] == 0)
    return code, failed


def steps(cmp):
    """Codes where cmp changes from one code to the next; one step for a sound sweep."""
    return [c for c in range(1, CODES) if cmp[c] != cmp[c - 1]]
