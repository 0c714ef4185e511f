#!/usr/bin/env python3
"""Model eye at every CTLE boost code, on the blocks of one model bench run.

The front end is run again on transistors at each code (the pulses hold for one code
only); everything else comes from that run's parameter file. Appends its table to
notes/boost-sweep.md.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402
from korspec import model, params, spice  # noqa: E402

SUPPLIES = {"typ": (1.2, 2.5), "slow": (1.14, 2.375), "fast": (1.26, 2.625), "cold": (1.14, 2.375)}
TABLES = ("pulse_even", "pulse_odd", "crosstalk_even", "crosstalk_odd")


def read_parameters(path):
    """A parameter file back into the units of korspec.params (V, s)."""
    found, tables = {}, {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or "=" not in line:
            continue
        key, value = (x.strip() for x in line.split("=", 1))
        lag = re.fullmatch(r"(\w+)\[(-?\d+)\]", key)
        if lag:
            tables.setdefault(lag.group(1), {})[int(lag.group(2))] = \
                [float(v) * 1e-3 for v in value.split()]
        else:
            found[key] = value.split()
    milli = lambda key: [float(v) * 1e-3 for v in found[key]]  # noqa: E731
    measured = {key: tables[key] for key in TABLES}
    measured.update(offset=milli("offset"), mute_offset=milli("mute_offset"),
                    settle=float(found["settle"][0]) * 1e-12, noise=float(found["noise"][0]) * 1e-3,
                    term_cmp=[int(b) for b in found["term_cmp"]], boost=int(found["boost"][0]),
                    error_shift=float(found["error_shift"][0]) * 1e-3)
    # the file's latency holds the rotation, which model_parameters adds again
    rotation = int(found["rotation"][0])
    measured["latency"] = float(found["latency"][0]) * 1e-12 - rotation * params.UI
    measured["threshold"] = dict(zip((int(c) for c in found["threshold_code"]),
                                     milli("threshold_mv")))
    codes = [int(c) for c in found["tap_code"]]
    measured["tap"] = {k: dict(zip(codes, milli(f"tap{k}_mv"))) for k in (2, 3, 4)}
    return measured


def figure(log, name):
    m = re.search(rf"^{name} = (-?[\d.]+)", log, re.M)
    if not m:
        raise bench.BenchError(f"the model run's log prints no {name}")
    return float(m.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a model bench run folder (signoff sim)")
    parser.add_argument("--codes", default="0,1,2,3,4,5,6,7")
    options = parser.parse_args()
    run = options.run.resolve()
    corner = run.name
    log = (run / "command.log").read_text()
    vdd, vcc = SUPPLIES[corner]
    cfg = dict(corner=corner, header=run / "header.spice", netlist=run / "cells.spice", vdd=vdd,
               vcc=vcc, folder=run / "boost_sweep")
    delay = figure(log, "aggressor_phase_ps") * 1e-12
    term = int(figure(log, "term_code"))
    base = read_parameters(run / "model_params.txt")

    rows = []
    for code in (int(c) for c in options.codes.split(",")):
        params.BOOST = code
        folder = cfg["folder"] / f"boost{code}"
        binary = bench.build(folder / "verilator", [f"-GBOOST_DEFAULT={code}"])
        front = params.front_end(cfg, folder, delay, term)
        measured = dict(base, boost=code)
        for name in ("even", "odd"):
            victim, crosstalk = params.model_tables(front["first"], front["summers"][name])
            measured[f"pulse_{name}"], measured[f"crosstalk_{name}"] = victim, crosstalk
        measured["offset"] = [float(np.mean([f.offset for f in front["summers"][name]]))
                              for name in ("even", "odd")]
        # the CTLE's peaking raises the noise at the decision: measured per code
        measured["noise"] = params.read_noise(front["at_rest"])
        shift = bench.peak_instant(measured["pulse_even"]) - 8
        phase = bench.pick_phase(binary, measured, shift, corner, folder / "phases", None)
        found = bench.run_model(binary, bench.write_parameters(
            folder / "model_params.txt", corner, bench.model_parameters(measured, shift, phase), {}),
            folder / "model", eye_bits=None, jitter=bench.JITTER_PS)
        pulse = bench.recentred(measured["pulse_even"], shift)
        cursor = {k: pulse.get(k, [0.0] * 16)[phase] * 1e3 for k in (-1, 0, 1, 2)}
        rows.append((code, phase, cursor, found, measured["noise"]))
        print(f"boost {code}: phase {phase}, hpre {cursor[-1]:.1f} h0 {cursor[0]:.1f} "
              f"h1 {cursor[1]:.1f} h2 {cursor[2]:.1f} mV, eye {found['model_eye_mv']:.1f} mV "
              f"{found['model_eye_ui']:.3f} UI, DFE off {found['model_eye_mv_nodfe']:.1f} mV "
              f"{found['model_eye_ui_nodfe']:.3f} UI, noise {measured['noise'] * 1e3:.2f} mV rms, "
              f"margin {found['margin_ui']:.3f} UI", flush=True)

    shown = run.relative_to(ROOT) if run.is_relative_to(ROOT) else run
    table = [f"\n## Corner {corner}\n",
             f"Front end on transistors (schematic) from model bench run `{shown}`, aggressor "
             f"{delay * 1e12:.1f} ps late, termination code {term}; eyes from the model on the "
             "logic's codes, worse summer, lane bits (336 PRBS7).\n",
             "| boost | phase | hpre / h0 / h1 / h2 (mV, summer E) | eye DFE on (mV, UI) | "
             "eye DFE off (mV, UI) | noise (mV rms) | margin at 1e-12 (UI) |",
             "|---|---|---|---|---|---|---|"]
    for code, phase, c, found, noise in rows:
        table.append(f"| {code} | {phase} | {c[-1]:.1f} / {c[0]:.1f} / {c[1]:.1f} / {c[2]:.1f} | "
                     f"{found['model_eye_mv']:.1f}, {found['model_eye_ui']:.3f} | "
                     f"{found['model_eye_mv_nodfe']:.1f}, {found['model_eye_ui_nodfe']:.3f} | "
                     f"{noise * 1e3:.2f} | {found['margin_ui']:.3f} |")
    with open(ROOT / "notes/boost-sweep.md", "a") as out:
        out.write("\n".join(table) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, model.ModelError, params.ParamsError, spice.SpiceError,
            OSError, KeyError) as exc:
        print(f"boost sweep: {exc}", file=sys.stderr)
        sys.exit(1)
