#!/usr/bin/env python3
"""Writes model_params_typ.txt, the logic bench's own model parameters at typ.

The cursors are the typical lane's least-squares fit over its PRBS run (aggressor
on); that run had the taps at -9, -5 and -6 codes and gave +7, +11 and +12 mV at h2
to h4, so the front end alone is -2, +6 and +6 mV there. The pulse between cursors
is a monotone cubic through them. The slicer and summer offsets are picked inside the
trim range so that the offset loop has work to do; nominal transistors have none.
"""
import sys
from pathlib import Path

from scipy.interpolate import PchipInterpolator

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from korspec import model  # noqa: E402

PHASE = 8
VICTIM = {-3: 0, -2: 0, -1: 31, 0: 244, 1: 18, 2: -2, 3: 6, 4: 6, 5: 4, 6: 3, 7: 3, 8: 2,
          9: 0, 10: 0}
CROSSTALK = {-3: 0, -2: 0, -1: -3, 0: 8, 1: 10, 2: -6, 3: -3, 4: 0, 5: 0}
TERM_CODE = 16


def table(cursors):
    """Cursor k sits at phase PHASE of lag k; lags whose samples are all zero drop out."""
    lags = sorted(cursors)
    spline = PchipInterpolator(lags, [cursors[k] for k in lags])
    out = {}
    for k in lags[:-1]:
        samples = [float(spline(k + (j - PHASE) / model.PHASES)) for j in range(model.PHASES)]
        if k + (0 - PHASE) / model.PHASES >= lags[0] and any(abs(s) > 0.05 for s in samples):
            out[k] = [round(s, 2) for s in samples]
    return out


def parameters():
    codes = list(range(-200, 201, 50))
    taps = [-63, 0, 63]
    victim = table(VICTIM)
    crosstalk = table(CROSSTALK)
    return dict(
        corner="typ", ui=62.5, phase=PHASE, boost=4, tap_edge=PHASE + 16, noise=1.5, settle=125,
        latency=5000, rotation=3,
        pulse_even=victim, pulse_odd=victim, crosstalk_even=crosstalk, crosstalk_odd=crosstalk,
        offset=[1.2, -0.8], mute_offset=[1.5, -1.1], slicer_offset=[4.2, -3.6, 2.8, -5.0, 1.4],
        term_cmp=[1 if code <= TERM_CODE else 0 for code in range(32)],
        threshold_code=codes, threshold_mv=[2.0 * c for c in codes],
        tap_code=taps, tap2_mv=[1.0 * c for c in taps], tap3_mv=[1.0 * c for c in taps],
        tap4_mv=[1.0 * c for c in taps])


if __name__ == "__main__":
    model.write_parameters(Path(__file__).with_name("model_params_typ.txt"), parameters(),
                           comment="written by tests/cases/model_params_typ.py")
