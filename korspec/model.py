"""Parameter files, runs and eyes of the real-number model (model/rx_model.sv)."""
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from scipy.special import erfcinv

from korspec import eye as eyes

HEADER = "korspec-model-parameters 1"
PHASES = 16
LAGS = range(-8, 24)
THRESHOLD_RANGE = 200
TAP_RANGE = 63
PULSES = ("pulse_even", "pulse_odd", "crosstalk_even", "crosstalk_odd")
SCALARS = ("ui", "phase", "boost", "tap_edge", "noise", "settle", "latency", "rotation")
# the logic bench's own files leave it out, and the model takes 0
OPTIONAL = ("error_shift",)
LISTS = {"offset": 2, "mute_offset": 2, "slicer_offset": 5, "term_cmp": 32}
CURVES = ("threshold_code", "threshold_mv", "tap_code", "tap2_mv", "tap3_mv", "tap4_mv")


class ModelError(RuntimeError):
    pass


def _number(value):
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{value} is not a finite number")
    return f"{value:.6g}" if value != int(value) else str(int(value))


def write_parameters(path, params, comment=None):
    """Write PARAMS (a dict of the keys in the document "The real-number model") to PATH.

    Pulses are dicts of lag -> 16 values in mV; lists and curves are sequences.
    """
    missing = [k for k in ("corner",) + SCALARS + tuple(LISTS) + CURVES if k not in params]
    missing += [k for k in PULSES if k not in params]
    if missing:
        raise ModelError("parameters lack " + ", ".join(missing))
    unknown = (set(params) - {"corner"} - set(SCALARS) - set(LISTS) - set(CURVES) - set(PULSES)
               - set(OPTIONAL))
    if unknown:
        raise ModelError("unknown parameters " + ", ".join(sorted(unknown)))
    corner = str(params["corner"])
    if not re.fullmatch(r"\w+", corner):
        raise ModelError(f"corner '{corner}' must be one word")
    lines = [f"# {comment}"] if comment else []
    lines += [HEADER, f"corner = {corner}"]
    for key in SCALARS + OPTIONAL:
        if key in params:
            lines.append(f"{key} = {_number(params[key])}")
    for key in PULSES:
        table = params[key]
        for lag in sorted(table):
            if int(lag) not in LAGS:
                raise ModelError(f"{key} lag {lag} outside {LAGS.start} to {LAGS.stop - 1}")
            values = list(table[lag])
            if len(values) != PHASES:
                raise ModelError(f"{key}[{lag}] has {len(values)} values, not {PHASES}")
            lines.append(f"{key}[{int(lag)}] = " + " ".join(_number(v) for v in values))
    for key, count in LISTS.items():
        values = list(params[key])
        if len(values) != count:
            raise ModelError(f"{key} has {len(values)} values, not {count}")
        lines.append(f"{key} = " + " ".join(_number(v) for v in values))
    for key in CURVES:
        lines.append(f"{key} = " + " ".join(_number(v) for v in params[key]))
    Path(path).write_text("\n".join(lines) + "\n")


def figures(text):
    """'name = number' lines of a run's output, as a dict."""
    found = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(-?[0-9.eE+-]+)\s*", line)
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def run(binary, arguments, timeout):
    """Run a Verilator binary with plusargs; a crash, a time-out or an assertion raises."""
    binary = Path(binary)
    if not binary.is_file():
        raise ModelError(f"no model binary at {binary}: build it with make first")
    try:
        done = subprocess.run([str(binary)] + list(arguments), capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise ModelError(f"{binary.name} ran over {timeout} s") from exc
    if done.returncode != 0:
        raise ModelError(f"{binary.name} stopped with code {done.returncode}:\n"
                         + (done.stdout + done.stderr).strip()[-2000:])
    return done.stdout


@dataclass
class Wave:
    ui: float               # ps
    phase: float            # sixteenths of a UI
    noise: float            # mV rms, the parameter file's
    index: np.ndarray       # symbol numbers
    sent: np.ndarray        # 0/1
    decided: np.ndarray     # 0/1
    plus: np.ndarray        # mV, threshold of the +h1 slicer of each symbol's phase
    minus: np.ndarray       # mV, of the -h1 slicer
    summer: np.ndarray      # mV, [symbol, side, phase], taps included
    taps: np.ndarray        # mV, [symbol, side, phase], the taps' part


def read_wave(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no wave file {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# corner"):
        raise ModelError(f"{path} has no header line")
    words = lines[0].split()
    try:
        ui = float(words[words.index("ui") + 1])
        phase = float(words[words.index("phase") + 1])
        noise = float(words[words.index("noise") + 1])
        rows = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except (ValueError, IndexError) as exc:
        raise ModelError(f"{path}: unreadable line ({exc})") from exc
    width = 5 + 4 * PHASES
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != width:
        raise ModelError(f"{path}: expected rows of {width} numbers")
    index = rows[:, 0].astype(int)
    if (np.diff(index) != 1).any():
        raise ModelError(f"{path}: symbols are not consecutive")
    per_side = rows[:, 5:].reshape(-1, 2, 2, PHASES)
    return Wave(ui=ui, phase=phase, noise=noise, index=index, sent=rows[:, 1].astype(int),
                decided=rows[:, 2].astype(int), plus=rows[:, 3], minus=rows[:, 4],
                summer=per_side[:, :, 0, :], taps=per_side[:, :, 1, :])


def _waveform(wave, side, dfe, lead, tail):
    """Time, volts, instants, bits and thresholds of one summer over the window."""
    ui = wave.ui * 1e-12
    count = wave.index.size
    t = ((wave.index[:, None] + np.arange(PHASES)[None, :] / PHASES) * ui).ravel()
    v = wave.summer[:, side, :]
    if not dfe:
        v = v + wave.taps[:, side, :]
    v = v.ravel() * 1e-3
    rows = np.arange(lead, count - tail)
    rows = rows[(wave.index[rows] % 2) == side]
    if rows.size == 0:
        raise ModelError("the wave window holds no symbol of that summer")
    instants = (wave.index[rows] + wave.phase / PHASES) * ui
    bits = wave.sent[rows]
    if dfe:
        thresholds = np.where(wave.sent[rows - 1] == 1, wave.plus[rows], wave.minus[rows]) * 1e-3
    else:
        thresholds = (wave.plus[rows] + wave.minus[rows]) / 2 * 1e-3
    return t, v, instants, bits, thresholds


def wave_eye(wave, side, dfe=True, lead=24, tail=8):
    """Inner eye of one summer (0 even, 1 odd) over the wave's symbols, in V and UI.

    With the DFE on, each bit is decided against the threshold that the previous
    sent bit selects, as the lane reads its eye; with it off, the taps are taken
    out and every bit is decided against the middle of the two thresholds. The
    first LEAD symbols still carry ISI from bits before the window.
    """
    t, v, instants, bits, thresholds = _waveform(wave, side, dfe, lead, tail)
    ui = wave.ui * 1e-12
    return eyes.eye(t, v, ui, instants, bits, thresholds)


def q_factor(ber):
    """Gaussian tail: the number of rms values that a sample exceeds at rate BER."""
    if not 0 < ber < 0.5:
        raise ModelError(f"bit error rate {ber} is outside 0 to 0.5")
    return float(np.sqrt(2) * erfcinv(2 * ber))


@dataclass
class Margin:
    width: float        # UI, open at the rate, jitter taken off
    left: float         # UI, edge before the decision instant, noise only
    right: float        # UI, edge after it, noise only
    noise: float        # mV rms assumed
    jitter: float       # ps rms assumed
    ber: float


def margin(wave, side, jitter_ps, ber=1e-12, noise_mv=None, lead=24, tail=8, steps=256):
    """Horizontal margin at BER of one summer, DFE on, as an estimate.

    Each bit's distance from its selected threshold, read on the noiseless
    window, must stay above q(BER) times the noise rms; the span around the
    decision instant where every bit keeps that distance, less q(BER) times the
    jitter rms at each edge, is the margin. Noise and random jitter add as the
    worst case of the window's bits, so the estimate holds for those patterns
    only. A span already closed at the decision instant gives 0.
    """
    noise_mv = wave.noise if noise_mv is None else float(noise_mv)
    if noise_mv < 0 or jitter_ps < 0:
        raise ModelError("noise and jitter must not be negative")
    q = q_factor(ber)
    t, v, instants, bits, thresholds = _waveform(wave, side, True, lead, tail)
    ui = wave.ui * 1e-12
    sign = np.where(bits == 1, 1.0, -1.0)
    need = q * noise_mv * 1e-3
    if instants.min() - ui < t[0] or instants.max() + ui > t[-1]:
        raise ModelError("the window is too short for a scan of one UI each side")

    def spare(offset):
        return float(np.min((np.interp(instants + offset * ui, t, v) - thresholds) * sign) - need)

    if spare(0.0) <= 0:
        return Margin(0.0, 0.0, 0.0, noise_mv, jitter_ps, ber)
    grid = np.arange(1, steps + 1) / steps
    edges = []
    for direction in (1.0, -1.0):
        inside = 0.0
        for x in grid:
            if spare(direction * x) <= 0:
                edges.append(direction * brentq(lambda y: spare(direction * y), inside, x,
                                                xtol=1e-9))
                break
            inside = x
        else:
            raise ModelError("the eye is still open one UI from the decision instant")
    right, left = edges
    width = max(right - left - 2 * q * jitter_ps / wave.ui, 0.0)
    return Margin(width, left, right, noise_mv, jitter_ps, ber)
