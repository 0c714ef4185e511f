#!/usr/bin/env python3
"""Thin-oxide stress of the clock bench, read from the waveforms that its deck wrote."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from korspec import netlist, raw, stress  # noqa: E402

LIMIT_V = 1.32
RAW_NAME = "clock.raw"
# every block under test must bring its own sg13_lv devices, or the walk missed a cell
BLOCKS = ("xcb.", "xd8.", "xd4.", "xd2.", "xbias.")


class StressError(RuntimeError):
    pass


def devices_of(folder):
    """The run's sg13_lv devices, from signoff's deck and its cells."""
    texts = []
    for name in ("cells.spice", "run.sp"):
        path = folder / name
        if not path.is_file() or path.stat().st_size == 0:
            raise StressError(f"missing or empty {path}")
        texts.append(path.read_text())
    devices = netlist.thin_oxide_devices(texts)
    for block in BLOCKS:
        if not any(d.path.startswith(block) for d in devices):
            raise StressError(f"no sg13_lv device under {block[:-1]}")
    return devices


def report(folder):
    devices = devices_of(folder)
    data = raw.Raw(folder / RAW_NAME)
    worst = stress.worst(devices, data.blocks(), data.columns)
    order = np.argsort(worst)[::-1]
    print(f"thin_oxide_devices = {len(devices)}")
    print(f"devices over {LIMIT_V} V: {int((worst > LIMIT_V).sum())} of {len(devices)}")
    for k in order[:4]:
        print(f"  {devices[k].path} ({devices[k].model}): {worst[k]:.4f} V")
    print(f"lv_max_v = {worst.max():.4f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("clock_stress: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        report(Path(folder))
    except (StressError, raw.RawError, ValueError) as exc:
        print(f"clock_stress: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
