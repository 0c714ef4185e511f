"""Test of the lane's first-stage set-up and hold, read at each capture latch's own edge."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("lane", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)

T = np.arange(0, 12e-9, 1e-12)


def smooth(v):
    return np.convolve(v, np.ones(20) / 20, mode="same")


def waves(shift=0.0):
    """ck1 high over the first half of each 1 ns; d changes every 500 ps at 0.3 ns and
    0.8 ns into the period; the latch open on ck1 (1mb) and the one open on ck1b (1ma)
    follow d 60 ps later while open."""
    phase = ((T - shift) % 1e-9) / 1e-9
    ck1 = smooth(np.where(phase < 0.5, 1.2, 0.0))
    bits = (np.floor((T - 0.3e-9) / 0.5e-9) % 3 == 0).astype(float)
    d = smooth(bits * 1.2)
    late = (np.floor((T - 0.36e-9) / 0.5e-9) % 3 == 0).astype(float)
    open_mb = phase < 0.5
    q_mb = np.zeros_like(T)
    q_ma = np.zeros_like(T)
    for i in range(1, T.size):
        q_mb[i] = late[i] if open_mb[i] else q_mb[i - 1]
        q_ma[i] = late[i] if not open_mb[i] else q_ma[i - 1]
    return {"v(xrx.cm0)": d, "v(xrx.xtree.ck1)": ck1, "v(xrx.xtree.ck1b)": 1.2 - ck1,
            "v(xrx.xtree.xb0.1mb)": smooth(q_mb * 1.2), "v(xrx.xtree.xb0.1ma)": smooth(q_ma * 1.2)}


def test_first_stage_known_answer_and_shifted_clock():
    setup, hold = lane.first_stage_timing(T, waves(), 1.2, 1e-9, 11e-9)
    # q moves 0.36 ns into the half period, the latches close at 0.5: 140 ps of set-up;
    # d next moves 0.8 or 0.3 ns later: 300 ps of hold
    assert setup == pytest.approx(140e-12, abs=4e-12)
    assert hold == pytest.approx(300e-12, abs=4e-12)
    setup, hold = lane.first_stage_timing(T, waves(shift=-100e-12), 1.2, 1e-9, 11e-9)
    assert setup == pytest.approx(40e-12, abs=4e-12)
    assert hold == pytest.approx(400e-12, abs=4e-12)


def test_first_stage_stuck_latch_fails():
    w = waves()
    w["v(xrx.xtree.xb0.1ma)"] = np.zeros_like(T)
    with pytest.raises(lane.LaneError):
        lane.first_stage_timing(T, w, 1.2, 1e-9, 11e-9)
