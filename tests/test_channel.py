"""Channel: loss, FEXT and the pulse check on the committed channel."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from korspec.spice import figures  # noqa: E402

CHECK = ROOT / "benches/channel_check.py"
CHANNEL = ROOT / "benches/parts/channel.spice"

# Transient (1 ps trapezoidal steps) against an FFT of the same deck's S21
# (50 MHz grid to 50 GHz, 20 ns window): the step's phase error at 16 GHz is
# about (w h)^2/12 = 0.1 %, the spectrum beyond 50 GHz is 60 dB down and the
# 20 ns tail that wraps is under 0.01 mV; 1 % of the peak leaves room for
# these and fails on a T line or ladder whose transient and .ac disagree.
PULSE_BOUND_PCT = 1.0


def check(folder, *extra):
    return subprocess.run([sys.executable, str(CHECK), str(folder), *extra],
                          capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    proc = check(tmp_path_factory.mktemp("channel"))
    assert proc.returncode == 0, proc.stderr
    return figures(proc.stdout)


def test_loss_at_8ghz(measured):
    assert measured["loss_db"] == pytest.approx(16.0, abs=0.5)


def test_loss_rises_with_frequency(measured):
    assert 0 < measured["loss_1g_db"] < measured["loss_4g_db"] < measured["loss_db"]


def test_fext_at_8ghz(measured):
    assert measured["fext_db"] == pytest.approx(-35.0, abs=1.0)


def test_pulse_matches_fft(measured):
    assert measured["pulse_fft_worst_pct"] < PULSE_BOUND_PCT


def test_pulse_has_a_tail(measured):
    assert measured["cursor_main_mv"] > measured["cursor_post1_mv"] > measured["cursor_post2_mv"] \
        > measured["cursor_post3_mv"] > 0


def test_garbled_channel_fails(tmp_path):
    lines = CHANNEL.read_text().splitlines()
    bad = tmp_path / "channel.spice"
    bad.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    proc = check(tmp_path / "run", "--channel", str(bad))
    assert proc.returncode != 0
    assert "FAIL" in proc.stderr


def test_garbled_value_fails(tmp_path):
    text = CHANNEL.read_text()
    bad = tmp_path / "channel.spice"
    bad.write_text(text.replace("\nRvp7 ", "\nRvp7 x1y ", 1))
    proc = check(tmp_path / "run", "--channel", str(bad))
    assert proc.returncode != 0
    assert "FAIL" in proc.stderr


def test_missing_channel_fails(tmp_path):
    proc = check(tmp_path / "run", "--channel", str(tmp_path / "none.spice"))
    assert proc.returncode != 0
    assert "missing channel file" in proc.stderr
