"""Tests of the clock bench's thin-oxide figure."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("clock_stress", ROOT / "benches" / "clock_stress.py")
clock_stress = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clock_stress)

CELLS = """* cells of the test run
.subckt sink out ibias gnd
XR out s gnd rppd w=1u l=1u
XM s ibias gnd gnd sg13_lv_nmos w=1u l=0.5u
.ends sink
.subckt pair out ibias gnd
X1 out ibias gnd sink
X2 out ibias gnd sink
.ends pair
"""
RUN = """* run at ff
.include cells.spice
XCB ck vbn 0 sink
XD8 c8 vbn 0 pair
XD4 c4 vbn 0 pair
XD2 c2 vbn 0 sink
XBIAS vbn vbn 0 sink
.control
tran 1p 1n
write clock.raw
.endc
.end
"""
NETS = ["ck", "xcb.s", "c8", "xd8.x1.s", "xd8.x2.s", "c4", "xd4.x1.s", "xd4.x2.s", "c2",
        "xd2.s", "vbn", "xbias.s"]


def write_raw(path, names, rows):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(rows)}", "Variables:",
             "\t0\ttime\ttime"]
    lines += [f"\t{i + 1}\tv({n})\tvoltage" for i, n in enumerate(names)]
    text = "\n".join(lines) + "\nBinary:\n"
    path.write_bytes(text.encode() + np.asarray(rows, dtype="<f8").tobytes())


def run_folder(tmp_path, drains=1.2, kick=None, run=RUN, names=NETS):
    """A run folder whose sink drains sit at DRAINS and vbn at 0.6 V, with KICK = (net,
    volts) at one point."""
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(run)
    t = np.linspace(0, 1e-9, 21)
    rows = np.zeros((t.size, len(names) + 1))
    rows[:, 0] = t
    for k, n in enumerate(names):
        rows[:, k + 1] = drains if n.endswith(".s") else 0.6 if n == "vbn" else 1.8
    if kick:
        rows[10, names.index(kick[0]) + 1] = kick[1]
    write_raw(tmp_path / "clock.raw", names, rows)
    return tmp_path


def figure(tmp_path, capsys):
    clock_stress.report(tmp_path)
    out = capsys.readouterr().out
    values = dict(l.split(" = ") for l in out.splitlines() if " = " in l)
    return float(values["lv_max_v"]), int(values["thin_oxide_devices"]), out


def test_reads_every_sink_drain(tmp_path, capsys):
    worst, count, _ = figure(run_folder(tmp_path, drains=1.2), capsys)
    assert count == 7
    assert worst == pytest.approx(1.2)


def test_one_kicked_drain_sets_the_figure(tmp_path, capsys):
    worst, _, out = figure(run_folder(tmp_path, drains=1.2, kick=("xd4.x2.s", 1.35)), capsys)
    assert worst == pytest.approx(1.35)
    assert "xd4.x2.xm" in out and "over 1.32 V: 1 of 7" in out


def test_a_drain_below_ground_counts_against_the_gate(tmp_path, capsys):
    worst, _, _ = figure(run_folder(tmp_path, drains=0.6, kick=("xd2.s", -0.4)), capsys)
    assert worst == pytest.approx(1.0)


def test_a_block_without_devices_fails(tmp_path):
    run = RUN.replace("XD2 c2 vbn 0 sink\n", "")
    names = [n for n in NETS if not n.startswith(("c2", "xd2."))]
    folder = run_folder(tmp_path, run=run, names=names)
    with pytest.raises(clock_stress.StressError, match="xd2"):
        clock_stress.report(folder)


def test_an_unsaved_net_fails(tmp_path):
    folder = run_folder(tmp_path, names=[n for n in NETS if n != "xd8.x2.s"])
    with pytest.raises(ValueError, match="not saved"):
        clock_stress.report(folder)


def main_exit(folder):
    env = {"PATH": "/usr/bin:/bin"}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "clock_stress.py")],
                          capture_output=True, text=True, env=env)


def test_missing_or_garbled_input_exits_non_zero(tmp_path):
    assert main_exit(None).returncode == 1
    folder = run_folder(tmp_path)
    assert main_exit(folder).returncode == 0
    (folder / "clock.raw").write_text("Title: x\nVariables:\n")
    assert main_exit(folder).returncode == 1
    (folder / "clock.raw").unlink()
    assert main_exit(folder).returncode == 1
    run_folder(tmp_path)
    (folder / "cells.spice").write_text("")
    assert main_exit(folder).returncode == 1
