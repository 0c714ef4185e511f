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


def bracket(seen, step):
    """Decisions on the held input at codes STEP apart (SEEN: code -> 0 or 1): the two
    codes, from code 0 outwards in the direction that the rule would take, between
    which the decision turns, as (last code on code 0's side, first code beyond)."""
    if 0 not in seen:
        raise TrimError("no decision at code 0")
    first = seen[0]
    if first not in (0, 1):
        raise TrimError(f"decision {first} at code 0 is not 0 or 1")
    direction = step if first == 1 else -step
    code = 0
    while code + direction in seen:
        if seen[code + direction] != first:
            return code, code + direction
        code += direction
    raise TrimError(f"the decision does not turn between code 0 and code {code}")
