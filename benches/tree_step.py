#!/usr/bin/env python3
"""Step study of the tree bench: its whole deck over the first STUDY_STOP, at several
step limits.

Usage, with the signoff environment of one corner set (as for benches/tree.py):
    python3 benches/tree_step.py 1e-12 10e-12 20e-12
"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import tree  # noqa: E402
from korspec import netlist, raw, spice, stress, timing  # noqa: E402

STUDY_STOP = 24e-9
FIRST = 4e-9              # the tree's clocks run from here on
MIN_READINGS = 3


def figures(rawfile, devices, vdd):
    """Worst set-up, hold, delays and stress of the run, as the tree bench reads them."""
    data = raw.Raw(rawfile)
    t = data.time()
    setup, hold = [], []
    for b in range(tree.BRANCHES):
        for latch, clk, clkb in (("1ma", "ck1b", "ck1"), ("1mb", "ck1", "ck1b")):
            r = timing.latch_timing(t, data.wave(tree.data_name(b)),
                                    data.wave(f"xtree.xb{b}.{latch}"),
                                    data.wave(f"xtree.{clk}"), data.wave(f"xtree.{clkb}"),
                                    vdd / 2, start=FIRST, stop=t[-1] - 1e-9)
            if r.setup.size < MIN_READINGS or r.hold.size < MIN_READINGS:
                raise tree.TreeError(f"branch {b} latch {latch}: {r.setup.size} set-up and "
                                     f"{r.hold.size} hold readings")
            setup.append(r.setup.min())
            hold.append(r.hold.min())
    delays = timing.output_delays(t, [data.wave(f"q{k}") for k in range(tree.BRANCHES * tree.OUTPUTS)],
                                  data.wave("ck250"), vdd / 2, start=FIRST)
    worst = stress.worst(devices, data.blocks(), data.columns)
    return min(setup), min(hold), delays.min(), delays.max(), worst.max(), data.points


def main():
    cfg = tree.settings()
    steps = sys.argv[1:]
    if not steps:
        raise ValueError("no step limit given")
    sent = tree.line_bits(int((STUDY_STOP - tree.data_start()) / tree.BIT) + 2)
    lines = tree.circuit(cfg, sent, STUDY_STOP)
    texts = [cfg["netlist"].read_text()] + [p.read_text() for p in tree.level_files()]
    devices = netlist.thin_oxide_devices(texts + ["\n".join(lines)])
    for arg in steps:
        step = float(arg)
        before = tree.children_cpu()
        _, rawfile = tree.run(cfg, sent, cfg["folder"] / f"step_{arg}", tree.saves_for(devices),
                              STUDY_STOP, step)
        cpu = tree.children_cpu() - before
        su, ho, dmin, dmax, worst, points = figures(rawfile, devices, cfg["vdd"])
        print(f"step {arg}: set-up {su * 1e12:.1f} ps, hold {ho * 1e12:.1f} ps, delay "
              f"{dmin * 1e12:.1f} to {dmax * 1e12:.1f} ps, stress {worst:.4f} V, "
              f"{points} points, {cpu:.0f} CPU s")


if __name__ == "__main__":
    try:
        main()
    except (tree.TreeError, spice.SpiceError, raw.RawError, ValueError) as exc:
        print(f"tree_step: {exc}", file=sys.stderr)
        sys.exit(1)
