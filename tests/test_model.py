"""The real-number model against hand computation, its assertions and its parameter file."""
import importlib.util
import subprocess
from pathlib import Path

import numpy as np
import pytest

from korspec import model, prbs

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build/model/codes/tb_codes"
CASES = ROOT / "tests/cases"
UI = 62.5
LATENCY = 5000.0
SETTLE = 125.0
ORDER = [0, 2, 4, 6, 1, 3, 5, 7]

# a short pulse with a first post-cursor larger than the cursor
PRE, CURSOR, H1, H2, CROSS = 30.0, 100.0, 120.0, 20.0, 5.0
OFFSET = (2.0, -3.0)
SLICER = [140.0, -1.0, 2.0, -2.0, 0.5]   # E+ E- O+ O- error; E+ far off, to force errors
THR = 60                                 # codes: +-120 mV, the h1
TAP2 = 20                                # codes: 20 mV, cancels h2
THR_X = 50


@pytest.fixture(scope="module")
def binary():
    done = subprocess.run(["make", "-s", "model-codes"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return BINARY


def flat(value):
    return [value] * model.PHASES


def hand_parameters(**changes):
    params = dict(
        corner="test", ui=UI, phase=8, boost=4, tap_edge=24, noise=0, settle=SETTLE,
        latency=LATENCY, rotation=3,
        pulse_even={-1: flat(PRE), 0: flat(CURSOR), 1: flat(H1), 2: flat(H2)},
        pulse_odd={-1: flat(PRE), 0: flat(CURSOR), 1: flat(H1), 2: flat(H2)},
        crosstalk_even={0: flat(CROSS)}, crosstalk_odd={0: flat(CROSS)},
        offset=list(OFFSET), mute_offset=[7.0, -7.0], slicer_offset=SLICER,
        term_cmp=[1] * 17 + [0] * 15,
        threshold_code=[-200, 0, 200], threshold_mv=[-400, 0, 400],
        tap_code=[-63, 63], tap2_mv=[-63, 63], tap3_mv=[-63, 63], tap4_mv=[-63, 63])
    params.update(changes)
    return params


CODES = f"""term_code = 16
boost = 4
thr_ep = {THR}
thr_en = -{THR}
thr_op = {THR}
thr_on = -{THR}
thr_x = {THR_X}
thr_d = 100
tap2 = {TAP2}
"""


def simulate(binary, folder, params, codes=CODES, symbols=600, bits=None, extra=()):
    folder = Path(folder)
    if isinstance(params, dict):
        model.write_parameters(folder / "params.txt", params)
    else:
        (folder / "params.txt").write_text(params)
    (folder / "codes.txt").write_text(codes)
    if bits is None:
        bits = prbs.prbs7(127, seed=0x5A)
    (folder / "bits.txt").write_text(" ".join(str(b) for b in bits) + "\n")
    arguments = [f"+params={folder / 'params.txt'}", f"+codes={folder / 'codes.txt'}",
                 f"+symbols={symbols}", "+victim=file", f"+victim_file={folder / 'bits.txt'}",
                 "+aggressor=prbs9", "+aggressor_seed=0x1C3", f"+trace={folder / 'trace.txt'}",
                 f"+words={folder / 'words.txt'}"] + list(extra)
    return subprocess.run([str(binary)] + arguments, capture_output=True, text=True, timeout=60)


def reference(sent, aggressor, count, thresholds_mv=(2 * THR, -2 * THR, 2 * THR, -2 * THR)):
    """The model's equations for the hand parameters, one symbol after the other."""
    a = lambda m: 0.0 if m < 0 else 2.0 * sent[m] - 1          # noqa: E731
    g = lambda m: 0.0 if m < 0 else 2.0 * aggressor[m] - 1     # noqa: E731
    decided = []
    d = lambda m: -1.0 if m < 0 else 2.0 * decided[m] - 1      # noqa: E731
    ys, thresholds = [], []
    for n in range(count):
        side = n % 2
        y = (PRE * a(n + 1) + CURSOR * a(n) + H1 * a(n - 1) + H2 * a(n - 2) + CROSS * g(n)
             - TAP2 * d(n - 2) + OFFSET[side])
        chosen = 2 * side + (0 if d(n - 1) > 0 else 1)
        threshold = thresholds_mv[chosen] + SLICER[chosen]
        ys.append(y)
        thresholds.append(threshold)
        decided.append(int(y > threshold))
    return np.array(ys), np.array(thresholds), np.array(decided)


def test_hand_computation(binary, tmp_path):
    bits = prbs.prbs7(127, seed=0x5A)
    done = simulate(binary, tmp_path, hand_parameters(), bits=bits)
    assert done.returncode == 0, done.stdout + done.stderr
    trace = np.loadtxt(tmp_path / "trace.txt")
    assert model.figures(done.stdout)["symbols"] == len(trace) >= 600
    count = 400
    sent = np.resize(bits, count + 1)
    aggressor = prbs.prbs9(count, seed=0x1C3)
    y, thresholds, decided = reference(sent, aggressor, count)
    assert (trace[:count, 1] == sent[:count]).all()
    assert (trace[:count, 2] == aggressor).all()
    assert np.allclose(trace[:count, 3], y, atol=1e-4)
    assert np.allclose(trace[:count, 4], thresholds, atol=1e-4)
    assert (trace[:count, 5] == decided).all()

    # the offset E+ slicer makes errors, and a wrong decision selects the wrong slicer next
    wrong = np.flatnonzero(decided[:-1] != sent[:count - 1]) + 1
    assert wrong.size > 0
    n = wrong[0]
    side = n % 2
    right_slicer = 2 * side + (0 if sent[n - 1] else 1)
    assert trace[n, 4] != pytest.approx(2 * THR * (1 if sent[n - 1] else -1) + SLICER[right_slicer])


@pytest.mark.parametrize("rotation", [0, 3, 7])
def test_error_slicer_and_words(binary, tmp_path, rotation):
    bits = prbs.prbs7(127, seed=0x5A)
    done = simulate(binary, tmp_path, hand_parameters(slicer_offset=[0, 0, 0, 0, 0.5], rotation=rotation),
                    bits=bits, symbols=2000)
    assert done.returncode == 0, done.stdout + done.stderr
    trace = np.loadtxt(tmp_path / "trace.txt")
    decided = trace[:, 5].astype(int)
    error = (trace[:, 3] > 2 * THR_X + 0.5).astype(int)
    assert (decided[:1500] == np.resize(bits, 1500)).all()
    checked = 0
    for line in (tmp_path / "words.txt").read_text().split("\n"):
        if not line:
            continue
        edge, text = line.split()
        word = int(text, 16)
        # the word launched at the rising edge half a period before this falling edge
        rising = float(edge) - 32 * UI
        group = int(np.floor((rising - LATENCY) / (64 * UI) - 8 / (64 * 16) + rotation / 64))
        first = 64 * group - rotation
        if first < 0 or first + 72 > 1500:
            continue
        for b in range(8):
            for k in range(8):
                n = first + 8 * k + (ORDER[b] + rotation) % 8
                assert (word >> (8 * b + k)) & 1 == decided[n], (group, b, k)
        # the error line carries line 0's next symbol
        for k in range(8):
            n = first + 8 * (k + 1) + rotation % 8
            assert n % 8 == 0
            assert (word >> (64 + k)) & 1 == error[n]
        checked += 1
    assert checked >= 15


@pytest.mark.parametrize("mute", [0, 1])
def test_error_shift_moves_the_error_slicer_unless_muted(binary, tmp_path, mute):
    shift = 100.0           # moves the trip past the samples at 187 and 197 mV
    codes = CODES + (f"mute = {mute}\n" if mute else "")
    # muted, summer E sits between the two thresholds
    done = simulate(binary, tmp_path, hand_parameters(slicer_offset=[0, 0, 0, 0, 0.5],
                                                      mute_offset=[150.0, -7.0],
                                                      error_shift=shift), codes=codes,
                    symbols=2000)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error shift 100.00 mV" in done.stdout
    trace = np.loadtxt(tmp_path / "trace.txt")
    y = trace[:, 3]
    errors = {}
    for line in (tmp_path / "words.txt").read_text().split("\n"):
        if not line:
            continue
        edge, text = line.split()
        rising = float(edge) - 32 * UI
        group = int(np.floor((rising - LATENCY) / (64 * UI) - 8 / (64 * 16) + 3 / 64))
        first = 64 * group - 3
        if first < 0 or first + 72 > 1500:
            continue
        for k in range(8):
            errors[first + 8 * (k + 1) + 3] = (int(text, 16) >> (64 + k)) & 1
    n = np.array(sorted(errors))
    line = np.array([errors[k] for k in n])
    expected = 2 * THR_X + 0.5 + (0 if mute else shift)
    assert (line == (y[n] > expected)).all()
    # the other threshold must disagree somewhere, or the case proves nothing
    other = 2 * THR_X + 0.5 + (shift if mute else 0)
    assert (line != (y[n] > other)).any()


def test_code_write_waits_for_settling(binary, tmp_path):
    step = 200 * UI + 10.0
    codes = CODES + f"at = {step}\nthr_op = 30\n"
    done = simulate(binary, tmp_path, hand_parameters(slicer_offset=[0] * 5), codes=codes)
    assert done.returncode == 0, done.stdout + done.stderr
    trace = np.loadtxt(tmp_path / "trace.txt")
    instants = (trace[:, 0] + 0.5) * UI
    odd_after_one = (trace[:, 0] % 2 == 1) & (np.roll(trace[:, 5], 1) == 1)
    late = instants >= step + SETTLE
    assert np.allclose(trace[odd_after_one & late, 4], 60.0)
    assert np.allclose(trace[odd_after_one & ~late, 4], 120.0)
    assert (odd_after_one & late & (instants < step + SETTLE + 4 * UI)).any()


def test_mute_leaves_offset_and_taps(binary, tmp_path):
    codes = CODES.replace(f"tap2 = {TAP2}", "tap2 = 0") + "mute = 1\n"
    done = simulate(binary, tmp_path, hand_parameters(), codes=codes)
    assert done.returncode == 0, done.stdout + done.stderr
    trace = np.loadtxt(tmp_path / "trace.txt")
    side = trace[:, 0].astype(int) % 2
    assert np.allclose(trace[:, 3], np.where(side == 0, 7.0, -7.0))


def test_term_cmp_follows_table(binary, tmp_path):
    for code, expected in ((16, 1), (17, 0)):
        codes = CODES.replace("term_code = 16", f"term_code = {code}")
        done = simulate(binary, tmp_path, hand_parameters(), codes=codes, symbols=100)
        assert done.returncode == 0, done.stdout + done.stderr
        assert model.figures(done.stdout)["term_cmp"] == expected


@pytest.mark.parametrize("change, message", [
    ("thr_ep = 101", "thr_ep magnitude 101 beyond 100 codes"),
    ("thr_x = 201", "thr_x magnitude 201 beyond 200 codes"),
    ("thr_on = -0", "thr_on written as minus zero"),
    ("tap3 = -0", "tap3 written as minus zero"),
    ("boost = 3", "boost 3 written, but the pulses hold for boost 4"),
])
def test_assertion_stops_the_run(binary, tmp_path, change, message):
    codes = CODES + f"at = {100 * UI}\n{change}\n"
    done = simulate(binary, tmp_path, hand_parameters(), codes=codes)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr


def test_in_range_codes_run(binary, tmp_path):
    codes = CODES + f"at = {100 * UI}\nthr_ep = 100\nthr_x = -200\ntap4 = -63\n"
    done = simulate(binary, tmp_path, hand_parameters(), codes=codes)
    assert done.returncode == 0, done.stdout + done.stderr


def good_text():
    return (CASES / "model_params_typ.txt").read_text()


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("noise = 1.5", "noise = 1.5x"), "'1.5x' is not a number"),
    (lambda t: t.replace("latency = 5000\n", ""), "has no 'latency'"),
    (lambda t: t.replace("offset = 1.2 -0.8", "offset = 1.2"), "offset takes 2 values, not 1"),
    (lambda t: t.replace("korspec-model-parameters 1", "korspec-model-parameters 2"),
     "the first line must be"),
    (lambda t: t + "colour = 3\n", "unknown key 'colour'"),
    (lambda t: t.replace("pulse_even[0] =", "pulse_even[0.5] ="), "is not a whole number"),
    (lambda t: t + t.splitlines()[12] + "\n", "given twice"),
    (lambda t: t.replace("threshold_code = -200", "threshold_code = -150"), "must cover codes"),
    (lambda t: t.replace("latency = 5000", "latency = 3000"), "at least 64 UI"),
    (lambda t: t.replace("ui = 62.5", "ui 62.5"), "expected 'key = values'"),
    (lambda t: "", "is empty"),
    (lambda t: t.replace("noise = 1.5", "noise = 1.5.1"), "'1.5.1' is not a number"),
    (lambda t: t.replace("rotation = 3", "rotation = 2.5"), "rotation must be a whole number"),
])
def test_garbled_parameter_file_fails(binary, tmp_path, edit, message):
    text = edit(good_text())
    assert text != good_text()
    done = simulate(binary, tmp_path, text, symbols=100)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr


def test_logic_bench_parameters_run_clean(binary, tmp_path):
    done = simulate(binary, tmp_path, good_text(), codes=CODES.replace(f"thr_ep = {THR}", "thr_ep = 9")
                    .replace(f"thr_en = -{THR}", "thr_en = -9").replace(f"thr_op = {THR}", "thr_op = 9")
                    .replace(f"thr_on = -{THR}", "thr_on = -9"), symbols=3000)
    assert done.returncode == 0, done.stdout + done.stderr
    trace = np.loadtxt(tmp_path / "trace.txt")
    assert (trace[:, 1] == trace[:, 5]).sum() > 0.99 * len(trace)


def test_missing_parameter_file_fails(binary, tmp_path):
    done = subprocess.run([str(binary), f"+params={tmp_path / 'none.txt'}", "+symbols=10",
                           f"+codes={CASES / 'model_params_typ.txt'}"], capture_output=True, text=True,
                          timeout=60)
    assert done.returncode != 0
    assert "cannot open parameter file" in done.stdout + done.stderr


def test_parameter_writer_refuses_bad_tables(tmp_path):
    params = hand_parameters()
    params["pulse_even"] = {0: [1.0] * 15}
    with pytest.raises(model.ModelError, match="15 values"):
        model.write_parameters(tmp_path / "p.txt", params)
    params = hand_parameters()
    del params["noise"]
    with pytest.raises(model.ModelError, match="noise"):
        model.write_parameters(tmp_path / "p.txt", params)


def synthetic_wave(path, lin, taps, plus=30.0, minus=-30.0, count=200, phase=8):
    """A wave file whose summers hold lin(a, n) - taps(a, n) over each whole UI."""
    bits = prbs.prbs7(count, seed=0x11)
    a = 2.0 * bits - 1
    lines = [f"# corner test ui {UI} phase {phase} tap_edge 24 noise 0"]
    for n in range(count):
        level = lin(a, n) - taps(a, n)
        row = [n + 1000, bits[n], bits[n], plus, minus]
        for _ in range(2):
            row += [level] * model.PHASES + [taps(a, n)] * model.PHASES
        lines.append(" ".join(str(v) for v in row))
    Path(path).write_text("\n".join(lines) + "\n")


def level(a, n, *weights):
    return sum(w * (a[n - k] if n - k >= 0 else 0.0) for k, w in enumerate(weights))


def test_wave_eye_known_answer(tmp_path):
    # summer 90 a[n] + 30 a[n-1] with the taps at 10 a[n]; thresholds +-30 take out h1
    synthetic_wave(tmp_path / "wave.txt", lambda a, n: level(a, n, 100, 30),
                   lambda a, n: level(a, n, 10))
    wave = model.read_wave(tmp_path / "wave.txt")
    on = model.wave_eye(wave, 0, dfe=True)
    off = model.wave_eye(wave, 1, dfe=False)
    assert on.height == pytest.approx(0.180, abs=1e-6)
    assert off.height == pytest.approx(0.140, abs=1e-6)
    assert 0.9 < on.width < 1.01


def test_wave_eye_selects_by_previous_bit(tmp_path):
    # thresholds given the wrong way round close the eye by twice h1
    synthetic_wave(tmp_path / "wave.txt", lambda a, n: level(a, n, 100, 30), lambda a, n: 0.0,
                   plus=-30.0, minus=30.0)
    wave = model.read_wave(tmp_path / "wave.txt")
    assert model.wave_eye(wave, 0, dfe=True).height == pytest.approx(0.080, abs=1e-6)


def test_wave_eye_reads_at_the_decision_phase(tmp_path):
    # a level that holds only over the second half of each UI: phase 12 sees it, phase 4 does not
    bits = prbs.prbs7(200, seed=0x11)
    lines = [f"# corner test ui {UI} phase 12 tap_edge 24 noise 0"]
    for n, b in enumerate(bits):
        half = [0.0] * 8 + [100.0 * (2 * int(b) - 1)] * 8
        lines.append(" ".join(str(v) for v in [n, b, b, 0, 0] + (half + [0.0] * 16) * 2))
    (tmp_path / "wave.txt").write_text("\n".join(lines) + "\n")
    wave = model.read_wave(tmp_path / "wave.txt")
    late = model.wave_eye(wave, 0)
    assert late.height == pytest.approx(0.200, abs=1e-6)
    assert late.left < 0 < late.right
    wave.phase = 4
    early = model.wave_eye(wave, 0)
    assert early.height < 1e-6


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[1:], "no header line"),
    (lambda lines: [lines[0]] + [l + " 1.0" for l in lines[1:]], "rows of"),
    (lambda lines: lines[:5] + lines[6:], "not consecutive"),
    (lambda lines: [lines[0], lines[1].replace(" 30.0 ", " x ", 1)] + lines[2:], "unreadable"),
])
def test_garbled_wave_fails(tmp_path, edit, message):
    synthetic_wave(tmp_path / "wave.txt", lambda a, n: level(a, n, 100), lambda a, n: 0.0)
    lines = (tmp_path / "wave.txt").read_text().splitlines()
    (tmp_path / "wave.txt").write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(model.ModelError, match=message):
        model.read_wave(tmp_path / "wave.txt")


def test_missing_wave_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no wave file"):
        model.read_wave(tmp_path / "none.txt")


RUNNER = ROOT / "model/run.py"


def fake_binary(path, text, code=0):
    path.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {code}\n")
    path.chmod(0o755)
    return path


@pytest.mark.parametrize("text, code, message", [
    ("train_us = 120.0\nterm_code = 16", 0, "printed no"),
    ("", 1, "stopped with code 1"),
    (None, 0, "no model binary"),
])
def test_runner_fails_on_a_broken_run(tmp_path, text, code, message):
    binary = tmp_path / "missing" if text is None else fake_binary(tmp_path / "tb", text, code)
    done = subprocess.run(["python3", str(RUNNER), str(CASES / "model_params_typ.txt"),
                           str(tmp_path / "run"), "--binary", str(binary)],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert message in done.stderr


def ramp_wave(path, threshold=0.0, noise=2.0, count=200):
    """Each symbol at +-100 mV on its decision instant (phase 0), straight lines between."""
    bits = prbs.prbs7(count, seed=0x2B)
    a = 100.0 * (2.0 * bits.astype(float) - 1)
    lines = [f"# corner test ui {UI} phase 0 tap_edge 16 noise {noise}"]
    for n in range(count):
        following = a[n + 1] if n + 1 < count else a[n]
        samples = [a[n] + (following - a[n]) * j / model.PHASES for j in range(model.PHASES)]
        row = [n, bits[n], bits[n], threshold, threshold] + (samples + [0.0] * 16) * 2
        lines.append(" ".join(str(v) for v in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return model.read_wave(path)


def test_margin_known_answer(tmp_path):
    # a 1-to-0 edge crosses q * 2 mV at (1 - q * 2 / 100) / 2 UI on either side
    wave = ramp_wave(tmp_path / "wave.txt")
    q = model.q_factor(1e-12)
    assert q == pytest.approx(7.034, abs=1e-3)
    edge = (1 - q * 2.0 / 100) / 2
    result = model.margin(wave, 0, jitter_ps=0.0)
    assert result.right == pytest.approx(edge, abs=1e-6)
    assert result.left == pytest.approx(-edge, abs=1e-6)
    assert result.width == pytest.approx(2 * edge, abs=1e-6)
    jittered = model.margin(wave, 0, jitter_ps=0.5)
    assert jittered.width == pytest.approx(2 * edge - 2 * q * 0.5 / UI, abs=1e-6)
    assert jittered.noise == 2.0 and jittered.jitter == 0.5


def test_margin_follows_threshold_and_noise(tmp_path):
    # a threshold 20 mV up leaves the ones less room: 1-to-0 edges close first
    q = model.q_factor(1e-12)
    wave = ramp_wave(tmp_path / "up.txt", threshold=20.0)
    result = model.margin(wave, 1, jitter_ps=0.0)
    assert result.right == pytest.approx((100 - 20 - 2 * q) / 200, abs=1e-6)
    assert result.left == pytest.approx(-(100 - 20 - 2 * q) / 200, abs=1e-6)
    quieter = model.margin(wave, 1, jitter_ps=0.0, noise_mv=1.0)
    assert quieter.width > result.width
    assert model.margin(wave, 1, jitter_ps=0.0, noise_mv=20.0).width == 0.0


def test_margin_refuses_bad_inputs(tmp_path):
    wave = ramp_wave(tmp_path / "wave.txt")
    with pytest.raises(model.ModelError, match="negative"):
        model.margin(wave, 0, jitter_ps=-1.0)
    with pytest.raises(model.ModelError, match="outside"):
        model.margin(wave, 0, jitter_ps=0.5, ber=0.0)


def test_wave_matches_decisions(binary, tmp_path):
    # between two table phases the decision reads the straight line the wave shows
    def ramp(base):
        return [base + 4.0 * j for j in range(model.PHASES)]
    params = hand_parameters(phase=7.5, tap_edge=24, slicer_offset=[0] * 5, noise=3.0,
                             pulse_even={-1: ramp(10), 0: ramp(40), 1: ramp(-30), 2: ramp(5)},
                             pulse_odd={-1: ramp(12), 0: ramp(35), 1: ramp(-20), 2: ramp(8)})
    done = simulate(binary, tmp_path, params, symbols=400,
                    extra=[f"+wave={tmp_path / 'wave.txt'}", "+wave_from=100", "+wave_count=200"])
    assert done.returncode == 0, done.stdout + done.stderr
    trace = np.loadtxt(tmp_path / "trace.txt")
    wave = model.read_wave(tmp_path / "wave.txt")
    assert wave.index[0] == 100 and wave.index.size == 200
    n = wave.index
    side = n % 2
    at_decision = (wave.summer[np.arange(n.size), side, 7] + wave.summer[np.arange(n.size), side, 8]) / 2
    assert np.allclose(at_decision, trace[n, 3], atol=2e-4)
    assert (wave.decided == trace[n, 5]).all()
    # the taps' part at the decision instant is the tap codes times the decisions two to four back
    d = 2.0 * trace[:, 5] - 1
    assert np.allclose(wave.taps[np.arange(n.size), side, 8], TAP2 * d[n - 2], atol=2e-4)


def test_logic_bench_parameters_match_their_generator(tmp_path):
    spec = importlib.util.spec_from_file_location("model_params_typ", CASES / "model_params_typ.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    model.write_parameters(tmp_path / "p.txt", generator.parameters(),
                           comment="written by tests/cases/model_params_typ.py")
    assert (tmp_path / "p.txt").read_text() == good_text()
