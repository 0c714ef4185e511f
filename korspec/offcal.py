"""Slicer offset trim as the logic does it, and the trip point of a slicer."""
import numpy as np


class TrimError(RuntimeError):
    pass


def trim(ones, window, limit, start=0):
    """Step the code by one from START in the direction that brings the count of ones
    (ONES: code -> count over WINDOW decisions) towards half, stop at the first code
    where the count crosses half, and keep the code of the two whose count is nearer
    half, the earlier one on a tie. Returns (code, failed): a failure when the code
    reaches +-LIMIT without a crossing, which is also where a count that does not move
    with the code ends."""
    half = window / 2

    def count(code):
        if code not in ones:
            raise TrimError(f"no count of ones at code {code}")
        value = ones[code]
        if not 0 <= value <= window:
            raise TrimError(f"count {value} at code {code} is outside 0 to {window}")
        return value

    previous = start
    previous_ones = count(start)
    upward = previous_ones > half
    step = 1 if upward else -1
    code = start
    while True:
        code += step
        now = count(code)
        crossed = now <= half if upward else now > half
        if crossed:
            if abs(now - half) >= abs(previous_ones - half):
                return previous, False
            return code, False
        if code == limit or code == -limit:
            return start, True
        previous, previous_ones = code, now


def trip(inputs, decisions):
    """Input at which a slowly rising (or falling) input turns the decisions over:
    the midpoint between the last input on one side and the first on the other.
    Raises unless the decisions change exactly once."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if inputs.size != decisions.size or inputs.size < 2:
        raise TrimError("inputs and decisions must be equal and at least two long")
    if not np.isin(decisions, (0, 1)).all():
        raise TrimError("decisions must be 0 or 1")
    steps = np.flatnonzero(np.diff(decisions))
    if steps.size != 1:
        raise TrimError(f"decisions change {steps.size} times over the ramp, not once")
    i = int(steps[0])
    return float((inputs[i] + inputs[i + 1]) / 2)
