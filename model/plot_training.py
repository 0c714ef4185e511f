#!/usr/bin/env python3
"""Training trace of the logic on the model: codes against time, from tb_model's trace."""
import sys
from pathlib import Path

import numpy as np

COLUMNS = ["time_us", "term", "thr_ep", "thr_en", "thr_x", "tap2", "tap3", "tap4", "mute"]


def read_trace(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        rows.append([float(f) for f in fields])
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two code changes")
    data = np.array(rows)
    if (np.diff(data[:, 0]) < 0).any():
        raise ValueError(f"{path}: time goes backwards")
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def plot(trace, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    end = trace["time_us"][-1]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    for name in ("thr_ep", "thr_en", "thr_x"):
        t = np.append(trace["time_us"], end)
        top.step(t, np.append(trace[name], trace[name][-1]), where="post", label=name)
    top.set_ylabel("threshold code")
    top.legend(fontsize=7, ncol=3)
    for name in ("tap2", "tap3", "tap4", "term"):
        t = np.append(trace["time_us"], end)
        bottom.step(t, np.append(trace[name], trace[name][-1]), where="post", label=name)
    bottom.set_ylabel("code")
    bottom.set_xlabel("time from reset (us)")
    bottom.legend(fontsize=7, ncol=4)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_training.py TRACE PNG TITLE")
    try:
        trace = read_trace(sys.argv[1])
    except (OSError, ValueError) as exc:
        sys.exit(f"plot_training: {exc}")
    plot(trace, sys.argv[2], sys.argv[3])


if __name__ == "__main__":
    main()
