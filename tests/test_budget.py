import importlib.util
from pathlib import Path

import pytest

from korspec.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("budget", ROOT / "model" / "budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)

Q12 = 7.034


def flat(value):
    return [float(value)] * 16


def params(**change):
    p = dict(ui=62.5, phase=8, noise=1.0,
             pulse_even={-1: flat(10), 0: flat(100), 1: flat(20), 2: flat(4), 6: flat(-5)},
             crosstalk_even={0: flat(3), 1: flat(-2)},
             tap_code=[-63, 63], tap2_mv=[-63, 63], tap3_mv=[-63, 63], tap4_mv=[-63, 63],
             threshold_code=[-200, 200], threshold_mv=[-400, 400])
    p["pulse_odd"], p["crosstalk_odd"] = p["pulse_even"], p["crosstalk_even"]
    p.update(change)
    return p


def test_terms_of_a_flat_pulse():
    b = budget.budget(params(), jitter_ps=0.0)
    assert b.main == 100
    # pre-cursor 10 and lag 6 remain; three taps at half a step each, h1 at half a threshold step
    assert b.isi == pytest.approx(10 + 5 + 1.5 + 1.0)
    assert b.crosstalk == pytest.approx(5)
    assert b.offset == pytest.approx(6 + 1)
    assert b.noise == pytest.approx(Q12, rel=1e-3)
    assert b.jitter == 0
    assert b.margin == pytest.approx(100 - 17.5 - 5 - 7 - Q12, rel=1e-4)


def test_jitter_reads_the_slope_at_the_phase():
    ramp = [10.0 * j for j in range(16)]  # 10 mV per sixteenth, 2.5 mV/ps at 62.5 ps
    p = params(pulse_even={0: ramp})
    b = budget.budget(p, jitter_ps=1.0)
    assert b.jitter == pytest.approx(Q12 * 2.56, rel=1e-3)
    assert budget.budget(p, jitter_ps=2.0).jitter == pytest.approx(2 * b.jitter)


def test_a_larger_offset_or_noise_lowers_the_margin():
    base = budget.budget(params()).margin
    assert budget.budget(params(noise=2.0)).margin == pytest.approx(base - Q12, rel=1e-3)
    bigger = params(crosstalk_even={0: flat(30)})
    assert budget.budget(bigger).margin < base


@pytest.mark.parametrize("change, message", [
    (dict(phase=16), "phase"),
    (dict(pulse_even={1: flat(5)}), "main cursor"),
    (dict(pulse_even={0: flat(-3)}), "main cursor"),
    (dict(tap_code=[0]), "code curve"),
])
def test_broken_inputs_fail(change, message):
    with pytest.raises(ModelError, match=message):
        budget.budget(params(**change))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("not a parameter file\n")
    import subprocess
    import sys
    done = subprocess.run([sys.executable, str(ROOT / "model" / "budget.py"), str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "budget:" in done.stderr


def test_committed_parameter_file_runs():
    import subprocess
    import sys
    done = subprocess.run([sys.executable, str(ROOT / "model" / "budget.py"),
                           str(ROOT / "tests" / "cases" / "model_params_typ.txt")],
                          capture_output=True, text=True, check=True)
    assert "budget_margin_mv = " in done.stdout
