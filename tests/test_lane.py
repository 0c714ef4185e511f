"""Tests of the lane bench's own measurement and set-up code."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("lane", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)


def test_crossings_interpolate_between_samples():
    t = np.linspace(0, 1e-9, 101)
    v = np.sin(2 * np.pi * 3e9 * t + 0.3)
    rising = lane.crossings(t, v, rising=True)
    falling = lane.crossings(t, v, rising=False)
    period = 1 / 3e9
    expected_rise = (2 * np.pi - 0.3) / (2 * np.pi) * period
    expected_fall = (np.pi - 0.3) / (2 * np.pi) * period
    assert rising[0] == pytest.approx(expected_rise, abs=2e-13)
    assert falling[0] == pytest.approx(expected_fall, abs=2e-13)
    assert rising.size == 3 and falling.size == 3


def test_crossings_tell_edges_apart():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([-1.0, 1.0, 1.0, -3.0])
    assert lane.crossings(t, v, rising=True) == pytest.approx([0.5])
    assert lane.crossings(t, v, rising=False) == pytest.approx([2.25])


def test_signed_code_is_sign_magnitude():
    word, clamped = lane.signed_code(-0.014, 1e-3, 63, 6)
    assert word == [0, 1, 1, 1, 0, 0, 1] and not clamped
    word, clamped = lane.signed_code(0.009, 2e-3, 100, 8)
    assert word[:8] == [0, 0, 1, 0, 0, 0, 0, 0] and word[8] == 0


def test_signed_code_clamps():
    word, clamped = lane.signed_code(0.5, 1e-3, 63, 6)
    assert clamped and word == [1, 1, 1, 1, 1, 1, 0]


def test_code_levels_drive_every_slice_code_pin():
    codes = dict(term=22, boost=4, thr_ep=9, thr_en=-9, thr_op=9, thr_on=-9, thr_x=9,
                 thr_d=100, tap2=-14, tap3=1, tap4=0)
    levels = lane.code_levels(codes, 1.2)
    assert [levels[f"tcode{i}"] for i in range(5)] == [0, 1.2, 1.2, 0, 1.2]
    assert levels["thr_en8"] == 1.2 and levels["thr_ep8"] == 0
    assert levels["tap2_6"] == 1.2 and levels["tap3_0"] == 1.2
    ports = set(lane.slice_ports())
    missing = [name for name in levels if name not in ports]
    assert not missing


def signoff_env(monkeypatch, header, folder, **changes):
    values = dict(SIGNOFF_HEADER=header, SIGNOFF_NETLIST=header, SIGNOFF_DIR=folder,
                  SIGNOFF_CORNER="typ", SIGNOFF_VDD="1.2", SIGNOFF_VCC="2.5")
    values.update(changes)
    for name, value in values.items():
        monkeypatch.setenv(name, str(value))


def test_settings_refuse_a_wrong_corner(monkeypatch, tmp_path):
    header = tmp_path / "h.spice"
    header.write_text("* h\n")
    signoff_env(monkeypatch, header, tmp_path, SIGNOFF_CORNER="nokit_tt")
    with pytest.raises(lane.LaneError, match="unknown corner"):
        lane.settings()


def test_settings_refuse_missing_or_empty_inputs(monkeypatch, tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    signoff_env(monkeypatch, empty, tmp_path)
    with pytest.raises(lane.LaneError, match="missing or empty"):
        lane.settings()
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(lane.LaneError, match="missing environment"):
        lane.settings()


def test_settings_refuse_a_bad_seed(monkeypatch, tmp_path):
    header = tmp_path / "h.spice"
    header.write_text("* h\n")
    signoff_env(monkeypatch, header, tmp_path, SIGNOFF_SEED="x1")
    with pytest.raises(lane.LaneError, match="seed"):
        lane.settings()


def branch_words(line0_sent, start, words):
    """What the carried CMOS branch would put out: q_j takes place j of each
    eight-bit group of line 0, from START on."""
    return [np.array([line0_sent[start + j + 8 * k] for k in range(words)], dtype=np.uint8)
            for j in range(8)]


@pytest.mark.parametrize("start", [0, 3, 9, 16])
def test_branch_compare_finds_the_word_boundary(start):
    rng = np.random.default_rng(7)
    line0_sent = rng.integers(0, 2, 40).astype(np.uint8)
    result = lane.compare_branch(line0_sent, branch_words(line0_sent, start, 3))
    assert result.aligned and result.errors == 0 and result.bits == 24


def test_branch_compare_counts_a_wrong_bit():
    rng = np.random.default_rng(8)
    line0_sent = rng.integers(0, 2, 40).astype(np.uint8)
    branch = branch_words(line0_sent, 4, 3)
    branch[5][1] ^= 1
    result = lane.compare_branch(line0_sent, branch)
    assert result.best_errors == 1 and result.bits == 24
