"""The lane's check of the look-ahead pairs on synthetic records."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("lane", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)

UI = lane.UI
H1 = 0.03
FIRST_CLOSE = 0.2e-9      # E's first closing edge
DELAY = 15e-12            # a latch's output after its edge
BITS = 80


def record(fault=None, h1=H1, seed=4, shift=0.0):
    """Waveforms of both look-ahead pairs. Bit k is decided on the slicer clock's k-th
    closing edge after FIRST_CLOSE, E on the falling edges (even k) and O on the rising;
    each slicer holds its decision from DELAY after its edge for 2 UI, each retime latch
    from DELAY after its slicers' decision for 2 UI. FAULT: 'swapped' takes the slicer
    that the select does not pass, 'self' selects by the same phase's previous decision,
    'stuck' holds E's retime output high."""
    rng = np.random.default_rng(seed)
    y = rng.uniform(-0.1, 0.1, BITS)
    plus, minus = y > h1, y > -h1
    decided = np.zeros(BITS, bool)
    for k in range(BITS):
        previous = decided[k - 1] if k >= 1 else False
        if fault == "self":
            previous = decided[k - 2] if k >= 2 else False
        take_plus = not previous if fault == "swapped" else previous
        decided[k] = plus[k] if take_plus else minus[k]
    retimed = decided.copy()
    if fault == "stuck":
        retimed[0::2] = True
    t = np.arange(0, FIRST_CLOSE + (BITS + 3) * UI, 0.5e-12)
    # closing edges at FIRST_CLOSE + k UI, E's where the clock falls
    ck = np.cos(np.pi * (t - FIRST_CLOSE) / UI + np.pi / 2)
    w = {"time": t, "v(xrx.cksp)": ck / 2, "v(xrx.cksn)": -ck / 2}

    def held(values, lag):
        """VALUES[k] from DELAY + LAG after edge k for 2 UI, on the phase of k."""
        out = {}
        for phase, parity in (("e", 0), ("o", 1)):
            k = np.floor((t - FIRST_CLOSE - DELAY - shift - lag) / UI).astype(int)
            k = k - ((k - parity) % 2)
            k = np.clip(k, parity, BITS - 2 + parity)
            out[phase] = np.where(values[k], 0.15, -0.15)
        return out

    for name, values, lag in (("plus", plus, 0.0), ("minus", minus, 0.0),
                              ("retime", retimed, UI)):
        waves = held(values, lag)
        for phase in ("e", "o"):
            p, n = lane.SPECULATION[phase][name]
            w[p], w[n] = waves[phase] / 2, -waves[phase] / 2
    first, last = FIRST_CLOSE + 4 * UI - 1e-12, FIRST_CLOSE + (BITS - 4) * UI
    return w, first, last, plus != minus


def check(*args, **kwargs):
    w, first, last, apart = record(*args, **kwargs)
    return lane.speculation_check(w["time"], w, first, last), apart


def test_a_working_pair_follows_the_select():
    found, apart = check()
    for phase, parity in (("e", 0), ("o", 1)):
        assert found[phase].select_errors == 0
        assert found[phase].bits == 36 - parity
        assert found[phase].disagree == int(apart[4 + parity:75:2].sum())
        assert found[phase].disagree >= 6


@pytest.mark.parametrize("fault", ["swapped", "self", "stuck"])
def test_a_wrong_select_or_a_stuck_retime_raises_select_errors(fault):
    found, _ = check(fault)
    assert sum(s.select_errors for s in found.values()) >= 3


def test_a_swapped_select_errs_on_every_disagreement():
    found, _ = check("swapped")
    for s in found.values():
        assert s.select_errors == s.disagree > 0


def test_late_latches_read_at_their_own_edges_still_pass():
    # outputs 40 ps after the edge: the hold ends at the next edge, so they are held then
    found, _ = check(shift=25e-12)
    assert all(s.select_errors == 0 and s.disagree > 0 for s in found.values())


def test_a_reading_one_ui_late_fails():
    # a retime output a whole UI late holds the next bit at its read
    w, first, last, _ = record()
    for phase in ("e", "o"):
        for node in lane.SPECULATION[phase]["retime"]:
            w[node] = np.interp(w["time"] - UI, w["time"], w[node])
    found = lane.speculation_check(w["time"], w, first, last)
    assert sum(s.select_errors for s in found.values()) > 0


def test_no_disagreement_is_reported_as_such(capsys):
    found, apart = check(h1=0.0)
    assert not apart.any()
    assert all(s.disagree == 0 and s.select_errors == 0 for s in found.values())
    lane.report_speculation(found)
    out = capsys.readouterr().out
    assert "spec_disagree_e = 0\n" in out and "spec_disagree_o = 0\n" in out
    assert out.count("is not exercised") == 2


def test_report_prints_every_figure(capsys):
    found, _ = check("swapped")
    lane.report_speculation(found)
    out = capsys.readouterr().out
    total = sum(s.select_errors for s in found.values())
    assert f"select_errors = {total}\n" in out
    assert f"spec_disagree_e = {found['e'].disagree}\n" in out


def test_missing_or_garbled_waveforms_fail():
    w, first, last, _ = record()
    broken = dict(w)
    del broken[lane.SPECULATION["o"]["minus"][1]]
    with pytest.raises(lane.LaneError, match="no waveform"):
        lane.speculation_check(w["time"], broken, first, last)
    broken = dict(w)
    broken["v(xrx.rep)"] = w["v(xrx.rep)"].copy()
    broken["v(xrx.rep)"][100] = np.nan
    with pytest.raises(lane.LaneError, match="garbled"):
        lane.speculation_check(w["time"], broken, first, last)
    broken = dict(w, **{"v(xrx.cksp)": np.ones_like(w["time"]),
                        "v(xrx.cksn)": -np.ones_like(w["time"])})
    with pytest.raises(lane.LaneError, match="closing edges"):
        lane.speculation_check(w["time"], broken, first, last)
    with pytest.raises(lane.LaneError):
        lane.speculation_check(w["time"][::-1], w, first, last)


def test_band_clearance():
    assert lane.band_clearance([0.2, -0.15, 0.05], -0.03, 0.03) == pytest.approx(0.02)
    assert lane.band_clearance([0.2, 0.01], -0.03, 0.03) == pytest.approx(-0.02)
