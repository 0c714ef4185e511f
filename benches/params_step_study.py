#!/usr/bin/env python3
"""Time step study of the params bench's transient runs (parts: front, settle)."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from korspec import params, spice  # noqa: E402

BITS = 96
DELAY = 33.2e-12          # typ aggressor phase
TERM = 15                 # typ calibrated code


def tables(cfg, folder, tmax):
    front = params.front_end(cfg, folder, DELAY, TERM, bits=BITS, tmax=tmax)
    return {name: params.model_tables(front["first"], fits)[0]
            for name, fits in front["summers"].items()}


def slow_settle(cfg, folder, tmax):
    result = params.settling(cfg, folder, params.SLOW_EVENTS, params.SLOW_WINDOW, tmax,
                             f"slow_{tmax * 1e12:g}ps")
    return result["tap_code"]


def main(parts):
    cfg = params.settings()
    folder = cfg["folder"]
    if "front" in parts:
        front(cfg, folder)
    if "settle" in parts:
        settle(cfg, folder)


def front(cfg, folder):
    reference = tables(cfg, folder / "front_1ps", 1e-12)
    trial = tables(cfg, folder / "front_2ps", 2e-12)
    for name in reference:
        peak = max(max(row) for row in reference[name].values())
        worst = max(abs(a - b) for lag in reference[name]
                    for a, b in zip(reference[name][lag], trial[name][lag]))
        print(f"front_{name}_h0_mv = {peak * 1e3:.2f}")
        print(f"front_{name}_worst_difference_mv = {worst * 1e3:.3f}")
        print(f"front_{name}_worst_difference_percent = {worst / peak * 100:.2f}")



def settle(cfg, folder):
    fine = slow_settle(cfg, folder, 5e-12)
    coarse = slow_settle(cfg, folder, params.SLOW_TMAX)
    print(f"tap_code_settle_ps_5ps = {fine['time'] * 1e12:.0f}")
    print(f"tap_code_settle_ps_{params.SLOW_TMAX * 1e12:g}ps = {coarse['time'] * 1e12:.0f}")
    print(f"tap_code_step_mv_5ps = {fine['step'] * 1e3:.3f}")
    print(f"tap_code_step_mv_{params.SLOW_TMAX * 1e12:g}ps = {coarse['step'] * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:] or ["front", "settle"])
    except (params.ParamsError, spice.SpiceError) as exc:
        print(f"step study: {exc}", file=sys.stderr)
        sys.exit(1)
