#!/usr/bin/env python3
"""Time step and length studies of the params bench's transient runs.

  front PS...        the front-end run at each TMAX (ps), tables written to the folder
  bits BITS...       the same run at the bench's TMAX over BITS symbols
  compare REF RUN... worst table entry of each run against REF (names as written)
  settle PS...       the tap code settling run at each TMAX (ps)
  fast PS...         the tap input and threshold code settling run at each TMAX (ps)
  files OLD NEW EYE  two parameter files side by side; EYE (mV) is the model's eye height
  shorter WAVES START_PS BITS SETTLE TRIAL...
                     the front-end waves of a longer run (its first bit at START_PS, BITS
                     symbols, fitted after SETTLE) fitted over its first TRIAL symbols

Runs go into $SIGNOFF_DIR, one folder each; two studies may run side by side."""
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from korspec import params, prbs, spice  # noqa: E402

# aggressor phase (the channel is the same at every corner) and calibrated code, as
# the bench finds them
DELAY = 33.2e-12
TERM = {"typ": 15, "slow": 24, "fast": 8, "cold": 22}


def front_tables(cfg, name, bits, tmax):
    found = params.front_end(cfg, cfg["folder"] / name, DELAY,
                             TERM[cfg["corner"]], bits=bits, tmax=tmax)
    tables = {}
    for summer, fits in found["summers"].items():
        victim, crosstalk = params.model_tables(found["first"], fits)
        tables[summer] = dict(victim=victim, crosstalk=crosstalk,
                              residual=max(f.residual for f in fits),
                              offset=float(np.mean([f.offset for f in fits])))
    path = cfg["folder"] / f"{name}.json"
    path.write_text(json.dumps(tables))
    print(f"{name}: written {path}")


def worst(reference, trial):
    """Largest difference over every lag and phase; a lag in one table only counts
    against zero."""
    lags = set(reference) | set(trial)
    zero = [0.0] * params.PHASES
    return max(abs(a - b) for lag in lags
               for a, b in zip(reference.get(lag, zero), trial.get(lag, zero)))


def compare(cfg, names):
    runs = {}
    for name in names:
        path = cfg["folder"] / f"{name}.json"
        if not path.is_file():
            raise params.ParamsError(f"no tables of run {name} ({path})")
        runs[name] = json.loads(path.read_text())
    reference = runs[names[0]]
    for summer in ("even", "odd"):
        peak = max(max(row) for row in reference[summer]["victim"].values())
        print(f"{names[0]}_{summer}_h0_mv = {peak * 1e3:.2f}")
        for name in names[1:]:
            trial = runs[name][summer]
            for key in ("victim", "crosstalk"):
                difference = worst(reference[summer][key], trial[key])
                print(f"{name}_{summer}_{key}_worst_mv = {difference * 1e3:.3f} "
                      f"({difference / peak * 100:.2f} % of h0)")
            print(f"{name}_{summer}_residual_mv = {trial['residual'] * 1e3:.2f} "
                  f"(reference {reference[summer]['residual'] * 1e3:.2f})")
            print(f"{name}_{summer}_offset_mv = {trial['offset'] * 1e3:.3f} "
                  f"(reference {reference[summer]['offset'] * 1e3:.3f})")


def settle(cfg, steps):
    for tmax in steps:
        result = params.settling(cfg, cfg["folder"], params.SLOW_EVENTS, params.SLOW_WINDOW,
                                 tmax, f"slow_{tmax * 1e12:g}ps")["tap_code"]
        print(f"tap_code_settle_ps_{tmax * 1e12:g}ps = {result['time'] * 1e12:.0f}")
        print(f"tap_code_step_mv_{tmax * 1e12:g}ps = {result['step'] * 1e3:.3f}")


def fast(cfg, steps):
    for tmax in steps:
        name = f"fast_{tmax * 1e12:g}ps"
        result = params.settling(cfg, cfg["folder"], params.FAST_EVENTS, params.FAST_WINDOW,
                                 tmax, name)
        for event in ("tap_input", "threshold_code"):
            print(f"{event}_settle_ps_{tmax * 1e12:g}ps = {result[event]['time'] * 1e12:.1f}")
            print(f"{event}_delay_ps_{tmax * 1e12:g}ps = {result[event]['delay'] * 1e12:.1f}")
            print(f"{event}_step_mv_{tmax * 1e12:g}ps = {result[event]['step'] * 1e3:.3f}")


def read_parameters(path):
    """A parameter file as key: list of numbers, tables as key: {lag: row}."""
    path = Path(path)
    if not path.is_file():
        raise params.ParamsError(f"no parameter file {path}")
    found = {}
    for line in path.read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        m = re.fullmatch(r"(\w+)(?:\[(-?\d+)\])?\s*=\s*(.+)", line)
        if not m:
            continue
        try:
            values = [float(v) for v in m.group(3).split()]
        except ValueError:
            continue
        if m.group(2) is None:
            found[m.group(1)] = values
        else:
            found.setdefault(m.group(1), {})[int(m.group(2))] = values
    for key in ("pulse_even", "threshold_mv", "tap2_mv", "settle", "noise", "term_cmp"):
        if key not in found:
            raise params.ParamsError(f"{path} has no {key}")
    return found


def side_by_side(old, new, eye):
    """Worst difference of each parameter group, in mV and against its tolerance."""
    rows = []
    for key in ("pulse_even", "pulse_odd", "crosstalk_even", "crosstalk_odd"):
        difference = worst(old[key], new[key]) if key in new else float("nan")
        rows.append((key, difference, difference / eye * 100, "% of the eye height", 2.0))
    for key in ("offset", "mute_offset"):
        difference = max(abs(a - b) for a, b in zip(old[key], new[key]))
        rows.append((key, difference, difference / eye * 100, "% of the eye height", 2.0))
    if old["threshold_code"] != new["threshold_code"] or old["tap_code"] != new["tap_code"]:
        raise params.ParamsError("the two files list different codes")
    for key, codes in (("threshold_mv", old["threshold_code"]),
                       ("tap2_mv", old["tap_code"]), ("tap3_mv", old["tap_code"]),
                       ("tap4_mv", old["tap_code"])):
        pairs = [(a, b) for c, a, b in zip(codes, old[key], new[key]) if c != 0]
        difference = max(abs(a - b) for a, b in pairs)
        relative = max(abs(a - b) / abs(a) for a, b in pairs) * 100
        rows.append((key, difference, relative, "% of the step, worst code", 2.0))
    for key, tolerance in (("settle", 10.0), ("noise", 10.0)):
        a, b = old[key][0], new[key][0]
        rows.append((key, abs(a - b), abs(a - b) / abs(a) * 100, "%", tolerance))
    same = old["term_cmp"] == new["term_cmp"]
    for name, difference, relative, unit, tolerance in rows:
        verdict = "within" if relative <= tolerance else "OUTSIDE"
        print(f"{name}: worst {difference:.3f} ({relative:.2f} {unit}; {verdict} {tolerance:g})")
    print(f"term_cmp: {'the same' if same else 'DIFFERENT'}")
    print(f"phase: {old['phase'][0]:g} and {new['phase'][0]:g}")


def fitted(waves, start, bits, settle):
    """Tables of WAVES over the first BITS symbols, fitted after SETTLE."""
    victim = prbs.prbs7(bits, seed=params.PRBS_SEED)
    aggressor = prbs.prbs(params.AGGRESSOR_ORDER, bits, seed=params.AGGRESSOR_SEED)
    keep = waves["time"] <= start + bits * params.UI + 1e-15
    cut = {key: value[keep] for key, value in waves.items()}
    saved = params.FRONT_START, params.FRONT_SETTLE
    params.FRONT_START, params.FRONT_SETTLE = start, settle
    try:
        found = params.fit_front(cut, victim, aggressor)
    finally:
        params.FRONT_START, params.FRONT_SETTLE = saved
    return {name: (params.model_tables(found["first"], fits), max(f.residual for f in fits))
            for name, fits in found["summers"].items()}


def shorter(path, start, bits, settle, trials):
    waves = spice.read_wrdata(path, params.FRONT_PROBES)
    reference = fitted(waves, start, bits, settle)
    for name, ((victim, _), residual) in reference.items():
        print(f"{bits}_bits_{name}: residual {residual * 1e3:.2f} mV, "
              f"h0 {max(max(row) for row in victim.values()) * 1e3:.2f} mV")
    for trial in trials:
        found = fitted(waves, start, trial, params.FRONT_SETTLE)
        for name, ((victim, crosstalk), residual) in found.items():
            (victim_ref, crosstalk_ref), _ = reference[name]
            print(f"{trial}_bits_{name}: worst victim entry {worst(victim_ref, victim) * 1e3:.2f} mV, "
                  f"crosstalk {worst(crosstalk_ref, crosstalk) * 1e3:.2f} mV, "
                  f"residual {residual * 1e3:.2f} mV")


def main(argv):
    if len(argv) < 2:
        raise params.ParamsError(__doc__)
    part, values = argv[0], argv[1:]
    if part == "shorter":
        if len(values) < 5:
            raise params.ParamsError("shorter WAVES START_PS BITS SETTLE TRIAL...")
        shorter(values[0], float(values[1]) * 1e-12, int(values[2]), int(values[3]),
                [int(v) for v in values[4:]])
        return
    if part == "files":
        if len(values) != 3:
            raise params.ParamsError("files OLD NEW EYE")
        side_by_side(read_parameters(values[0]), read_parameters(values[1]), float(values[2]))
        return
    cfg = params.settings()
    cfg["folder"].mkdir(parents=True, exist_ok=True)
    if part == "front":
        for ps in values:
            front_tables(cfg, f"front_{ps}ps", params.FRONT_BITS, float(ps) * 1e-12)
    elif part == "bits":
        for bits in values:
            front_tables(cfg, f"bits_{bits}", int(bits), params.FRONT_TMAX)
    elif part == "compare":
        compare(cfg, values)
    elif part == "settle":
        settle(cfg, [float(ps) * 1e-12 for ps in values])
    elif part == "fast":
        fast(cfg, [float(ps) * 1e-12 for ps in values])
    else:
        raise params.ParamsError(f"unknown part {part}\n{__doc__}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (params.ParamsError, spice.SpiceError, ValueError) as exc:
        print(f"step study: {exc}", file=sys.stderr)
        sys.exit(1)
