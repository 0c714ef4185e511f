#!/usr/bin/env python3
"""Writes the logic bench's model parameter files, tests/cases/logic_CASE.txt.

The cursors of the nominal case are the typical lane's least-squares fit over its
PRBS run (aggressor on), with the front end's own h2 to h4 (the fit's values less the
taps it ran with). Cursor k sits at phase 8 of lag k; the other phases are linear
between neighbouring cursors, which the decisions at phase 8 never read.
"""
from pathlib import Path

PHASE = 8
PHASES = 16
HERE = Path(__file__).resolve().parent

NOMINAL = {-2: 0, -1: 31, 0: 244, 1: 18, 2: -2, 3: 6, 4: 6, 5: 4, 6: 3, 7: 3, 8: 2, 9: 0}
CROSSTALK = {-2: 0, -1: -3, 0: 8, 1: 10, 2: -6, 3: -3, 4: 0}

BASE = dict(
    ui=62.5, phase=PHASE, boost=4, tap_edge=PHASE + 16, noise=1.5, settle=125, latency=5000,
    rotation=3, offset=[1.2, -0.8], mute_offset=[1.5, -1.1],
    slicer_offset=[4.2, -3.6, 2.8, -5.0, 1.4], term_switch=16)

# case: what differs from the nominal case, and why
CASES = {
    "nominal": {},
    # the other sign pattern of the five offsets, and larger (design review, case R2)
    "offsets_swapped": dict(slicer_offset=[-9.0, 11.0, -7.0, 13.0, -6.0], rotation=6),
    # E- offset beyond the data slicer's 200 mV: its calibration must fail
    "offset_beyond": dict(slicer_offset=[4.2, -250.0, 2.8, -5.0, 1.4]),
    # the comparator never changes: the search ends at code 31 and must fail
    "term_beyond": dict(term_switch=32),
    # dLev + h1 near the error slicer's 400 mV (design review, case R3)
    "error_full_scale": dict(cursors={-2: 0, -1: 20, 0: 330, 1: 50, 2: 8, 3: 5, 4: 3, 5: 2, 6: 0},
                             rotation=0),
    # negative tail post-cursors (design review, case R8)
    "negative_tail": dict(cursors={-2: 0, -1: 25, 0: 240, 1: 22, 2: -12, 3: -7, 4: 5, 5: -2, 6: 0},
                          rotation=5),
    # host writes during training (design review, case S4), with a long path latency
    "code_write": dict(latency=40000),
    # the bench sends PRBS31 from the start
    "prbs31": dict(rotation=1),
    # code settling as slow as the summer's at fast, lines at rotation 0: the first
    # alignment trial follows the offset trim's last writes
    "slow_settle": dict(settle=6300, rotation=0),
    # h2 beyond the tap's 63 mV: tap 2 must stop at its clamp and report it
    "tap_beyond": dict(cursors={-2: 0, -1: 20, 0: 250, 1: 15, 2: 80, 3: 4, 4: 3, 5: 0}, rotation=2),
}


def table(cursors):
    lags = sorted(cursors)
    out = {}
    for lag in lags:
        row = []
        for j in range(PHASES):
            t = lag + (j - PHASE) / PHASES
            low = max(k for k in lags if k <= t) if t >= lags[0] else lags[0]
            high = min(k for k in lags if k >= t) if t <= lags[-1] else lags[-1]
            if high == low:
                value = cursors[low]
            else:
                value = cursors[low] + (cursors[high] - cursors[low]) * (t - low) / (high - low)
            row.append(round(value, 3))
        if any(abs(v) > 0 for v in row):
            out[lag] = row
    return out


def text(name, change):
    p = dict(BASE)
    p.update({k: v for k, v in change.items() if k != "cursors"})
    cursors = change.get("cursors", NOMINAL)
    codes = list(range(-200, 201, 50))
    taps = [-63, 0, 63]
    lines = [f"# written by tests/cases/logic_cases.py, case {name}", "korspec-model-parameters 1",
             f"corner = logic_{name}"]
    for key in ("ui", "phase", "boost", "tap_edge", "noise", "settle", "latency", "rotation"):
        lines.append(f"{key} = {p[key]}")
    for key, source in (("pulse_even", cursors), ("pulse_odd", cursors),
                        ("crosstalk_even", CROSSTALK), ("crosstalk_odd", CROSSTALK)):
        for lag, row in table(source).items():
            lines.append(f"{key}[{lag}] = " + " ".join(f"{v:g}" for v in row))
    lines.append("offset = " + " ".join(f"{v:g}" for v in p["offset"]))
    lines.append("mute_offset = " + " ".join(f"{v:g}" for v in p["mute_offset"]))
    lines.append("slicer_offset = " + " ".join(f"{v:g}" for v in p["slicer_offset"]))
    lines.append("threshold_code = " + " ".join(str(c) for c in codes))
    lines.append("threshold_mv = " + " ".join(f"{2.0 * c:g}" for c in codes))
    lines.append("tap_code = " + " ".join(str(c) for c in taps))
    for k in (2, 3, 4):
        lines.append(f"tap{k}_mv = " + " ".join(f"{1.0 * c:g}" for c in taps))
    lines.append("term_cmp = " + " ".join("1" if code < p["term_switch"] else "0" for code in range(32)))
    return "\n".join(lines) + "\n"


def main():
    for name, change in CASES.items():
        (HERE / f"logic_{name}.txt").write_text(text(name, change))


if __name__ == "__main__":
    main()
