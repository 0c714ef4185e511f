#!/usr/bin/env python3
"""Vertical margin budget of one summer at its sampling phase, from a model parameter file.

We take the fitted pulse at the sampling phase, where the channel's loss shows as the
main cursor that is left and the ISI around it, and add up what closes the eye, each
term at its worst case: the ISI that neither h1's speculation nor the three tail taps
remove, the aggressor's crosstalk, the trimmed latch offset, and the noise and random
jitter at the target bit error rate. What is left of the main cursor is the margin per
side.
"""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from korspec import logic_cases  # noqa: E402
from korspec.model import ModelError, q_factor  # noqa: E402

PHASES = 16
TAPS = (2, 3, 4)
# the specification's bound on the residual latch offset after trim
OFFSET_MV = 6.0


@dataclass
class Budget:
    main: float          # mV, h0 at the sampling phase
    isi: float           # mV, pre-cursors, lags past the taps, tap and h1 quantisation
    crosstalk: float     # mV, peak distortion of the aggressor
    offset: float        # mV, trimmed latch offset and threshold quantisation
    noise: float         # mV, q times the noise rms
    jitter: float        # mV, q times the jitter rms times the pulse's slope
    ber: float

    @property
    def margin(self):
        return self.main - self.isi - self.crosstalk - self.offset - self.noise - self.jitter


def step_of(codes, values):
    codes, values = np.asarray(codes, float), np.asarray(values, float)
    if codes.size < 2 or np.any(np.diff(codes) <= 0):
        raise ModelError("a code curve needs two or more rising codes")
    return float(abs(values[-1] - values[0]) / (codes[-1] - codes[0]))


def cursor(pulses, lag, phase):
    row = pulses.get(lag)
    return 0.0 if row is None else float(row[phase])


def slope(pulses, lag, phase, ui_ps):
    """mV per ps of one cursor at PHASE, central difference across neighbouring phases."""
    def value(p):
        shift, index = divmod(p, PHASES)
        return cursor(pulses, lag + shift, index)
    return (value(phase + 1) - value(phase - 1)) / (2 * ui_ps / PHASES)


def budget(params, side="even", ber=1e-12, jitter_ps=0.5):
    """The budget of summer SIDE (even or odd) at the file's sampling phase."""
    if side not in ("even", "odd"):
        raise ModelError(f"side must be even or odd, not {side}")
    if jitter_ps < 0:
        raise ModelError("jitter must not be negative")
    pulses, crosstalk = params[f"pulse_{side}"], params[f"crosstalk_{side}"]
    if 0 not in pulses:
        raise ModelError("the parameter file has no main cursor")
    phase = int(params["phase"])
    if not 0 <= phase < PHASES:
        raise ModelError(f"phase {phase} is outside 0 to {PHASES - 1}")
    ui_ps = float(params["ui"])
    q = q_factor(ber)

    main = cursor(pulses, 0, phase)
    if main <= 0:
        raise ModelError(f"the main cursor is {main} mV at phase {phase}")
    tap_step = max(step_of(params["tap_code"], params[f"tap{k}_mv"]) for k in TAPS)
    threshold_step = step_of(params["threshold_code"], params["threshold_mv"])

    uncancelled = sum(abs(cursor(pulses, lag, phase)) for lag in pulses if lag < 0 or lag > max(TAPS))
    isi = uncancelled + len(TAPS) * tap_step / 2 + threshold_step / 2
    xtalk = sum(abs(cursor(crosstalk, lag, phase)) for lag in crosstalk)
    edge = sum(abs(slope(pulses, lag, phase, ui_ps)) for lag in pulses)
    return Budget(main=main, isi=isi, crosstalk=xtalk,
                  offset=OFFSET_MV + threshold_step / 2, noise=q * float(params["noise"]),
                  jitter=q * jitter_ps * edge, ber=ber)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", type=Path, help="model parameter file")
    parser.add_argument("--jitter-ps", type=float, default=0.5, help="random jitter rms assumed")
    parser.add_argument("--ber", type=float, default=1e-12)
    options = parser.parse_args()
    try:
        params = logic_cases.read_parameters(options.params)
        found = [budget(params, side, options.ber, options.jitter_ps) for side in ("even", "odd")]
    except (ModelError, logic_cases.BenchError, KeyError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"budget at phase {int(params['phase'])}, bit error rate {options.ber:g}, "
          f"noise {params['noise']:g} mV rms, jitter {options.jitter_ps:g} ps rms")
    print(f"{'':12}{'even':>9}{'odd':>9}")
    for label, name in (("h0 (mV)", "main"), ("ISI", "isi"),
                        ("crosstalk", "crosstalk"), ("offset", "offset"), ("noise", "noise"),
                        ("jitter", "jitter"), ("margin", "margin")):
        print(f"{label:12}" + "".join(f"{getattr(b, name):9.1f}" for b in found))
    print(f"budget_margin_mv = {min(b.margin for b in found):.2f}")


if __name__ == "__main__":
    main()
