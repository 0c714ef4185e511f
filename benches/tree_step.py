#!/usr/bin/env python3
"""Step study of the tree bench: its deck with one carried branch, at several step limits.

Usage, with the signoff environment of one corner set (as for benches/tree.py):
    python3 benches/tree_step.py [--line 8] 1e-12 5e-12 10e-12
--line carries that line (8 the error line) in the branch, in place of line 0.
"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import tree  # noqa: E402
from korspec import netlist, raw, stress, timing  # noqa: E402

TSTOP = 16e-9
LEVELS = ["div2", "cmos_clocks", "cmos_branch", "cmos_load", "cmos_tree_lane"]


def carried(line):
    """The lane's tree with LINE on its carried branch and line 0 among the loads."""
    data = [tree.data_name(b) for b in range(tree.BRANCHES)]
    data[0], data[line] = data[line], data[0]
    outs = " ".join(f"q{k}" for k in range(tree.OUTPUTS))
    return (f"XTREE {' '.join(data)} ck1c ck1cb {outs} ck250 rst vdd_branch vdd_div "
            "vdd_branch 0 cmos_tree_lane")


def one_branch(text, step, line=0):
    lines = []
    for row in text.splitlines():
        if row.startswith("XTREE"):
            row = carried(line)
        elif row.startswith("Cq") and int(row.split()[0][2:]) >= tree.OUTPUTS:
            continue
        elif row.startswith(".save"):
            row = ".save all"
        elif row.startswith(".tran"):
            row = f".tran 1p {TSTOP:.4e} 0 {step:.1e}"
        elif row.startswith(".include") and "cells/levels" in row:
            continue
        lines.append(row)
    levels = [f".include {ROOT / 'cells/levels' / name}.spice" for name in LEVELS]
    return "\n".join(lines[:3] + levels + lines[3:]) + "\n"


def figures(rawfile, devices, vdd, line=0):
    data = raw.Raw(rawfile)
    t = data.time()
    setup, hold = [], []
    for latch, clk, clkb in (("1ma", "ck1b", "ck1"), ("1mb", "ck1", "ck1b")):
        r = timing.latch_timing(t, data.wave(tree.data_name(line)), data.wave(f"xtree.xb0.{latch}"),
                                data.wave(f"xtree.{clk}"), data.wave(f"xtree.{clkb}"),
                                vdd / 2, start=5e-9, stop=t[-1] - 1e-9)
        setup.append(r.setup.min())
        hold.append(r.hold.min())
    delays = timing.output_delays(t, [data.wave(f"q{k}") for k in range(tree.OUTPUTS)],
                                  data.wave("ck250"), vdd / 2, start=8e-9)
    worst = stress.worst(devices, data.blocks(), data.columns, start=tree.CK4_START)
    for k in np.argsort(worst)[::-1][:3]:
        print(f"  {devices[k].path} ({devices[k].model}): {worst[k]:.4f} V")
    return min(setup), min(hold), delays.min(), delays.max(), worst.max(), data.points


def main():
    cfg = tree.settings()
    sent = tree.line_bits(int(TSTOP / tree.BIT) + 4)
    texts = [cfg["netlist"].read_text()]
    texts += [(ROOT / "cells/levels" / f"{n}.spice").read_text() for n in LEVELS]
    args = sys.argv[1:]
    line = 0
    if args[:1] == ["--line"]:
        if len(args) < 2 or not args[1].isdigit() or int(args[1]) >= tree.BRANCHES:
            raise ValueError(f"--line takes a line from 0 to {tree.BRANCHES - 1}")
        line, args = int(args[1]), args[2:]
    if not args:
        raise ValueError("no step limit given")
    for arg in args:
        step = float(arg)
        text = one_branch(tree.deck(cfg, sent, TSTOP, ["vdd"]), step, line)
        devices = netlist.thin_oxide_devices(texts + [text])
        folder = cfg["folder"] / f"step_{arg}_line{line}"
        out, rawfile = tree.run(text, folder, "step.sp")
        seconds = [l for l in out.splitlines() if "Total analysis time" in l]
        su, ho, dmin, dmax, worst, points = figures(rawfile, devices, cfg["vdd"], line)
        print(f"step {arg}: set-up {su * 1e12:.1f} ps, hold {ho * 1e12:.1f} ps, delay "
              f"{dmin * 1e12:.1f} to {dmax * 1e12:.1f} ps, stress {worst:.4f} V, "
              f"{points} points, {seconds[-1].split('=')[-1].strip() if seconds else '?'} s")


if __name__ == "__main__":
    try:
        main()
    except (tree.TreeError, raw.RawError, ValueError, RuntimeError) as exc:
        print(f"tree_step: {exc}", file=sys.stderr)
        sys.exit(1)
