import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider_reset as bench  # noqa: E402

VDD = 1.2
T = np.arange(0, 8e-9, 1e-12)
RELEASE = 1.0e-9


def square(period, first_edge, rising_first=True, level=1.0):
    """A square wave of PERIOD that stands still until FIRST_EDGE; differential
    (+-LEVEL) about zero."""
    phase = np.floor((T - first_edge) / (period / 2)).astype(int)
    high = (phase % 2 == 0) == rising_first
    still = not rising_first
    return np.where(T < first_edge, level if still else -level, np.where(high, level, -level))


def chain(launch_at=1.25e-9, ck250_at=4.8e-9, ck1_at=1.93e-9):
    """Waves of one chain: 4, 2 and 1 GHz differential, CMOS ck1, ck500, ck250."""
    signals = {}
    for name, period, first in (("c4", 250e-12, 1.1e-9), ("c2", 500e-12, 1.15e-9),
                                ("c2q", 500e-12, launch_at), ("c1q", 1e-9, 1.4e-9)):
        wave = square(period, first)
        signals[name + "p"], signals[name + "n"] = wave / 2, -wave / 2
    for name, period, first in (("ck1", 1e-9, ck1_at), ("ck500", 2e-9, 2.4e-9)):
        signals[name] = VDD / 2 + square(period, first, level=VDD / 2)
    signals["ck250"] = VDD / 2 + square(4e-9, ck250_at - 2e-9, rising_first=False,
                                        level=VDD / 2)
    return signals


def test_start_counts_launches_to_the_first_ck250():
    one = bench.start(T, chain(), RELEASE, VDD, 0.5e-9)
    # launches at 1.25, 1.75, ..., 4.75 ns before the rise at 4.8 ns
    assert one["count"] == 8 and one["held"] == 0
    assert one["first_launch"] == pytest.approx(1.25e-9, abs=2e-12)
    assert one["ck1_after"] == pytest.approx(0.93e-9, abs=2e-12)


def test_a_later_ck250_counts_more_launches():
    assert bench.start(T, chain(ck250_at=5.3e-9), RELEASE, VDD, 0.5e-9)["count"] == 9
    assert bench.start(T, chain(ck250_at=4.3e-9), RELEASE, VDD, 0.5e-9)["count"] == 7


def test_an_edge_while_held_is_counted():
    signals = chain()
    signals["ck1"] = signals["ck1"].copy()
    signals["ck1"][(T > 0.7e-9) & (T < 0.8e-9)] = VDD
    assert bench.start(T, signals, RELEASE, VDD, 0.5e-9)["held"] == 2
    signals = chain()
    signals["c2qp"] = np.where((T > 0.7e-9) & (T < 0.8e-9), 0.5, signals["c2qp"])
    assert bench.start(T, signals, RELEASE, VDD, 0.5e-9)["held"] >= 1


def test_a_missing_launch_or_ck250_fails():
    signals = chain()
    gap = (T > 2.1e-9) & (T < 2.9e-9)
    signals["c2qp"], signals["c2qn"] = np.where(gap, -0.5, signals["c2qp"]), \
        np.where(gap, 0.5, signals["c2qn"])
    with pytest.raises(bench.BenchError, match="irregularly"):
        bench.start(T, signals, RELEASE, VDD, 0.5e-9)
    signals = chain()
    signals["ck250"] = np.full_like(T, VDD)
    with pytest.raises(bench.BenchError, match="no launch, ck1 or ck250"):
        bench.start(T, signals, RELEASE, VDD, 0.5e-9)


def test_a_garbled_wave_fails():
    signals = chain()
    del signals["ck500"]
    with pytest.raises(KeyError):
        bench.start(T, signals, RELEASE, VDD, 0.5e-9)


def test_settings_need_the_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError, match="missing environment"):
        bench.settings()
