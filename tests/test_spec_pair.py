"""Tests of the loop bench's aperture, slack and record reading."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("spec_pair", ROOT / "benches" / "spec_pair.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PS = 1e-12


def test_aperture_is_the_last_right_step():
    leads = np.arange(10, -1, -1) * PS
    right = leads > 3.5 * PS
    cq = np.arange(11) * PS
    lead, delay = bench.aperture(leads, right, cq)
    assert lead == pytest.approx(4 * PS)
    assert delay == pytest.approx(6 * PS)


def test_aperture_ignores_right_steps_after_the_first_wrong_one():
    leads = np.arange(10, -1, -1) * PS
    right = np.array([1, 1, 1, 0, 1, 1, 0, 0, 0, 0, 0], bool)
    lead, _ = bench.aperture(leads, right, np.zeros(11))
    assert lead == pytest.approx(8 * PS)


def test_aperture_not_in_the_sweep_fails():
    leads = np.arange(10, -1, -1) * PS
    with pytest.raises(bench.BenchError):
        bench.aperture(leads, np.ones(11, bool), np.zeros(11))
    with pytest.raises(bench.BenchError):
        bench.aperture(leads, np.zeros(11, bool), np.zeros(11))


def test_aperture_needs_decreasing_leads():
    with pytest.raises(bench.BenchError):
        bench.aperture(np.arange(11) * PS, np.ones(11, bool), np.zeros(11))


def test_slack_is_the_first_failing_shift_less_one_step():
    shifts = np.arange(0, 63, 3) * PS
    right = shifts < 40 * PS
    assert bench.slack(shifts, right, 3 * PS) == pytest.approx(39 * PS)


def test_slack_takes_the_first_failure_not_the_last():
    shifts = np.arange(0, 30, 3) * PS
    right = np.array([1, 1, 0, 1, 1, 0, 0, 0, 0, 0], bool)
    assert bench.slack(shifts, right, 3 * PS) == pytest.approx(3 * PS)


def test_slack_is_negative_when_the_nominal_capture_fails():
    shifts = np.arange(0, 30, 3) * PS
    right = np.zeros(10, bool)
    assert bench.slack(shifts, right, 3 * PS) == pytest.approx(-3 * PS)


def test_slack_without_a_failure_fails():
    shifts = np.arange(0, 30, 3) * PS
    with pytest.raises(bench.BenchError):
        bench.slack(shifts, np.ones(10, bool), 3 * PS)


def test_records_read_numbers():
    text = "noise\nsweep_step 0 62.1 1 1\nsweep_step 3 59.0 0 1\n"
    rows = bench.records(text, "sweep_step", 4)
    assert rows.shape == (2, 4)
    assert rows[1, 1] == pytest.approx(59.0)


@pytest.mark.parametrize("text", ["", "sweep_step 0 62.1 1\n", "sweep_step 0 62.1 x 1\n",
                                  "other 1 2 3 4\n"])
def test_records_missing_or_garbled_fail(text):
    with pytest.raises(bench.BenchError):
        bench.records(text, "sweep_step", 4)


def aperture_text(fail_below, sent=0):
    lines = []
    for k, lead in enumerate(bench.APERTURE_LEADS):
        for phase in (0, 1):
            source = lead * 1e12 + 2
            dec = sent if source > fail_below[phase] else 1 - sent
            lines.append(f"aperture_step {phase} {source} {source - 3} {dec} {sent} {k} 12")
    return "\n".join(lines)


@pytest.mark.parametrize("fail_below", [(7.5, 9.5), (9.5, 7.5)])
def test_read_aperture_per_phase(fail_below):
    result = bench.read_aperture(aperture_text(fail_below))
    assert result[0]["source"] == pytest.approx((fail_below[0] + 0.5) * PS)
    assert result[1]["source"] == pytest.approx((fail_below[1] + 0.5) * PS)
    assert result[1]["pin"] == pytest.approx((fail_below[1] - 2.5) * PS)
    assert result[0]["delay"] == pytest.approx(12 * PS)


def test_read_aperture_with_a_phase_missing_fails():
    text = "\n".join(l for l in aperture_text((7.5, 9.5)).splitlines() if l.split()[1] == "0")
    with pytest.raises(bench.BenchError):
        bench.read_aperture(text)


def test_read_aperture_of_rises_fails():
    with pytest.raises(bench.BenchError, match="not a fall"):
        bench.read_aperture(aperture_text((7.5, 9.5), sent=1))


def test_aperture_steps_are_falls_after_a_run_of_ones():
    bits, steps = bench.aperture_bits()
    counts = {}
    for n, phase, k in steps:
        assert n % 2 == phase
        assert bits[n - 2] == bits[n - 1] == 1 and bits[n] == 0
        counts[phase, k] = counts.get((phase, k), 0) + 1
    assert len(counts) == 2 * bench.APERTURE_LEADS.size and set(counts.values()) == {1}


def test_aperture_deck_moves_each_step_by_its_lead():
    bits, steps = bench.aperture_bits()
    text = bench.aperture_deck("h.spice", "n.spice")
    edge = [float(v) for v in text.split("compose tedge values ")[1].splitlines()[0].split()]
    cross = [float(v) for v in text.split("compose tcross values ")[1].splitlines()[0].split()]
    leads = np.array(edge) - np.array(cross)
    # the crossings follow the bench edge by the expected buffer delay less the lead
    expected = [(bench.APERTURE_LEADS[k] - bench.BUFFER_DELAY) * 1e12 for _, _, k in steps]
    assert leads == pytest.approx(expected, abs=1e-3)


def loop_text(fail_from, wrong_bit=None):
    lines = []
    for k in range(10):
        dec = 1 - k % 2 if k == wrong_bit else k % 2
        lines.append(f"loop_bit {k % 2} {dec} {k % 2} 0.5")
    lines += ["loop_critical 1 7.5 6.0", "loop_critical 0 8.0 9.0", "loop_critical 1 7.0 1e12",
              "copy_bit 1 1", "copy_bit 0 0"]
    for step in range(bench.SWEEP_STEPS):
        shift = step * bench.SWEEP_STEP * 1e12
        captured = 0 if shift >= fail_from else 1
        lines.append(f"sweep_step {shift} {62 - shift} {captured} 1")
    return "\n".join(lines)


def test_read_loop_counts_errors_and_finds_the_slack():
    loop = bench.read_loop(loop_text(fail_from=44, wrong_bit=3))
    assert loop["errors"] == 1 and loop["bits"] == 10
    assert loop["copy_errors"] == 0 and loop["copy_bits"] == 2
    assert loop["slack"] == pytest.approx(40 * PS)
    assert loop["ring_cq"] == pytest.approx(9 * PS)
    assert loop["input_lead"] == pytest.approx(7 * PS)


def test_read_loop_with_a_sweep_step_missing_fails():
    text = "\n".join(loop_text(fail_from=44).splitlines()[:-1])
    with pytest.raises(bench.BenchError):
        bench.read_loop(text)


def test_read_loop_with_a_sweep_closing_off_its_shift_fails():
    # the last step read on the slicer's own edge instead of the moved one
    lines = loop_text(fail_from=44).splitlines()
    last = lines[-1].split()
    last[2] = "62.0"
    lines[-1] = " ".join(last)
    with pytest.raises(bench.BenchError, match="sweep step 60"):
        bench.read_loop("\n".join(lines))


def apertures(pin_o, pin_e):
    return {0: {"pin": pin_o * PS}, 1: {"pin": pin_e * PS}}


def test_critical_bits_ahead_of_the_aperture_pass():
    critical = np.array([[0, 8.0, 9.0], [1, 7.5, 6.0], [1, 7.0, 5.0]])
    bench.check_leads(critical, apertures(7.9, 6.9))


@pytest.mark.parametrize("pins", [(8.1, 6.9), (7.9, 7.1)])
def test_a_critical_bit_inside_the_aperture_fails(pins):
    critical = np.array([[0, 8.0, 9.0], [1, 7.5, 6.0], [1, 7.0, 5.0]])
    with pytest.raises(bench.BenchError, match="inside the aperture"):
        bench.check_leads(critical, apertures(*pins))


def test_a_phase_without_critical_bits_fails():
    with pytest.raises(bench.BenchError):
        bench.check_leads(np.array([[1, 7.5, 6.0]]), apertures(5, 5))


def test_loop_deck_ramps_the_tap_collectors_and_searches_about_the_moved_edge():
    ap = {p: {"source": 8 * PS, "delay": 11 * PS} for p in (0, 1)}
    text = bench.loop_deck("h.spice", "n.spice", ap)
    assert "Vtc tapc vcc pwl(0 0 0.5n -1.12)" in text
    assert "let tc0 = te + 31.25e-12 - shift[$&k]*1e-12" in text
    assert "let tc1 = te + 93.75e-12 - shift[$&k]*1e-12" in text
