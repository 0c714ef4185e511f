#!/usr/bin/env python3
"""Tree bench: nine 2 Gb/s lines through the HBT launch latches, cml2cmos and the whole CMOS tree."""
import os
import resource
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from korspec import netlist, prbs, pwl, raw, spice, stress, timing  # noqa: E402

CORNER_FILES = ("signoff/korspec.limits.toml", "benches/crossed.toml")   # locked, crossed
LEVELS = ["div2", "cmos_clocks", "cmos_branch", "cmos_tree"]
BRANCHES = 9              # eight HBT lines and the error line
OUTPUTS = 8               # a branch's outputs, q(8b) earliest
LIMIT_V = 1.32            # thin-oxide limit between any two terminals

# bench settings
SEEDS = [0x1234, 0x2B67, 0x3C0F, 0x4D5A, 0x5E21, 0x6F93, 0x70C4, 0x0E38, 0x1F7D]
RAMP = 2e-9               # supplies and reference rise from zero
CK4_START = 3e-9          # first rising edge of the 4 GHz clock
CK4_PERIOD = 250e-12
EDGE = 20e-12             # bench edges, 20 % to 80 % about 12 ps
BIT = 500e-12             # a line's bit at 2 Gb/s
DATA_AFTER = 40e-12       # bench data change this long after a rising 4 GHz edge (see deck())
SETTLE = 10e-9            # bias, dividers and tree settled before the compared words
RESET_AT = CK4_START + 1e-9   # the dividers' reset falls
LAUNCH_AFTER = 1.5e-9     # the bench bias settles over the first launches
MIN_BITS = 127            # compared bits a line
WORDS = 17                # 250 MHz words compared a line (136 bits)
STEP_MAX = 10e-12         # transient step limit, from notes/tree-step.md
TIMEOUT_S = 7000          # ngspice's wall time, inside the configuration's 120 minutes
WINDOW_BITS = 48          # latency search, in bits of a line


class TreeError(RuntimeError):
    pass


def corner_names(files=CORNER_FILES):
    """The corners that the locked limits and the crossings define."""
    names = set()
    for name in files:
        path = ROOT / name
        if not path.is_file():
            raise TreeError(f"missing corner file {path}")
        corners = tomllib.loads(path.read_text()).get("corner", [])
        if not corners:
            raise TreeError(f"no corner in {path}")
        names.update(c["name"] for c in corners)
    return names


def settings():
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
            "SIGNOFF_VCC"]
    missing = [n for n in need if not os.environ.get(n)]
    if missing:
        raise TreeError("missing environment: " + ", ".join(missing))
    corner = os.environ["SIGNOFF_CORNER"]
    known = corner_names()
    if corner not in known:
        raise TreeError(f"unknown corner '{corner}' (expected one of {', '.join(sorted(known))})")
    header = Path(os.environ["SIGNOFF_HEADER"])
    net = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, net):
        if not path.is_file() or path.stat().st_size == 0:
            raise TreeError(f"missing or empty input {path}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vcc = float(os.environ["SIGNOFF_VCC"])
    except ValueError as exc:
        raise TreeError(f"supply is not a number: {exc}") from exc
    return dict(corner=corner, header=header, netlist=net, vdd=vdd, vcc=vcc,
                folder=Path(os.environ["SIGNOFF_DIR"]))


def line_bits(count):
    """Independent data for the nine lines: PRBS15 from nine start states."""
    return [prbs.prbs(15, count, seed=s) for s in SEEDS]


def level_files():
    return [ROOT / "cells/levels" / f"{name}.spice" for name in LEVELS]


def data_name(b):
    return "cmerr" if b == BRANCHES - 1 else f"cm{b}"


def deck(cfg, sent, tstop, saves):
    """The bench deck: 4 GHz clock, the 2 GHz divider, master-slave HBT launch
    latches, the 1 GHz divider, ten cml2cmos and cmos_tree."""
    lines = ["* korspec tree", f".include {cfg['header']}", f".include {cfg['netlist']}"]
    lines += [f".include {path}" for path in level_files()]

    # Supplies and reference rise from zero, so the operating point is the trivial one
    # and the dividers start from a power-up state (notes/cmos-bench-op-cold.md). The
    # bias is the bias cell's reference diode with a 0.5 pF filter as a plain capacitor:
    # the cell's own 3.7 pF behind 1.9 kohm would take about 20 ns to charge.
    ramp = f"PWL(0 0 {RAMP:.3e} {{}})"
    lines.append("Vcc vcc 0 " + ramp.format("{vcc}"))
    lines.append("Vdd vdd 0 " + ramp.format("{vdd}"))
    lines.append("Vbr vdd vdd_branch 0\nVdv vdd vdd_div 0")
    lines.append(f"Iref vcc vbn PWL(0 0 {RAMP / 2:.3e} 400u {RAMP:.3e} 400u {RAMP + 0.5e-9:.3e} 100u)")
    lines.append("XMB vbn vbn 0 0 sg13_lv_nmos w=2.7u l=0.5u")
    lines.append("Cbias vbn 0 0.5p")

    # 4 GHz at L2 (vcc - 1.05 V, 0.3 V a side), 50 ohm a side
    cycles = int((tstop - CK4_START) / CK4_PERIOD) + 2
    clock = pwl.nrz([1, 0] * cycles, CK4_PERIOD / 2, EDGE, 0.15, -0.15, start=CK4_START,
                    initial=0.0)
    lines.append("Vc4cm c4cm 0 " + ramp.format("{vcc-1.05}"))
    lines.append(pwl.source_line("Vc4p", "s4p", "c4cm", clock))
    lines.append(pwl.source_line("Vc4n", "s4n", "c4cm",
                                 np.column_stack([clock[:, 0], -clock[:, 1]])))
    lines.append("Rc4p s4p c4p 50\nRc4n s4n c4n 50")

    # 2 GHz divider as in rx_slice: launch latches on its quadrature output, the
    # 1 GHz divider on its in-phase output
    lines.append("XD2 c4p c4n c2p c2n c2qp c2qn rst vbn vcc 0 div2 itail=0.6m iefi=0.2m iefq=0.6m")
    lines.append("XD1 c2p c2n c1p c1n c1qp c1qn rst vbn vcc 0 div2_l1 itail=0.4m")

    # The dividers' reset, as the slice's buffer drives it, holds them through the ramp
    # and falls once the 4 GHz clock runs, so they start from the state it sets.
    lines.append(f"Vrst rst_source 0 PWL(0 {{vdd}} {RESET_AT:.4e} {{vdd}} "
                 f"{RESET_AT + 50e-12:.4e} 0)")
    lines.append("Rrst rst_source rst 1k\nCrst rst 0 30f")

    # The divider's first edges stopped one run at a step too small with TMAX = 10 ps;
    # this source's breakpoints hold the step to 2 ps while the dividers start.
    start = np.arange(CK4_START - 0.3e-9, CK4_START + 1.5e-9, 2e-12)
    marks = np.column_stack([np.concatenate([[0.0], start]), np.zeros(start.size + 1)])
    lines.append(pwl.source_line("Vstart", "start", "0", marks))
    lines.append("Rstart start 0 1k")

    # Line data at L1, 50 ohm a side. The quadrature 2 GHz changes after a falling
    # 4 GHz edge, and which of two falling edges depends on the divider's power-up
    # state (it differs between corners); the data change DATA_AFTER a rising 4 GHz
    # edge, about 125 ps from both candidates, so each master latch samples them
    # cleanly either way.
    lines.append("Vdcm dcm 0 " + ramp.format("{vcc-0.15}"))
    for b, bits in enumerate(sent):
        points = pwl.nrz(bits, BIT, EDGE, 0.15, -0.15, start=CK4_START + DATA_AFTER)
        lines.append(pwl.source_line(f"Vd{b}p", f"sd{b}p", "dcm", points))
        lines.append(pwl.source_line(f"Vd{b}n", f"sd{b}n", "dcm",
                                     np.column_stack([points[:, 0], -points[:, 1]])))
        lines.append(f"Rd{b}p sd{b}p ld{b}p 50\nRd{b}n sd{b}n ld{b}n 50")

    # launch: demux12's later bit, a master open while the quadrature 2 GHz is low and
    # the output latch open while it is high, so every line changes on its rising edge;
    # the error line's pair runs at the error flip-flop's 0.4 mA
    for b in range(BRANCHES):
        tail = "0.4m" if b == BRANCHES - 1 else "0.25m"
        lines.append(f"XLM{b} ld{b}p ld{b}n c2qn c2qp lm{b}p lm{b}n vbn vcc 0 cml_latch itail={tail}")
        lines.append(f"XLS{b} lm{b}p lm{b}n c2qp c2qn l{b}p l{b}n vbn vcc 0 cml_latch itail={tail}")

    # into CMOS: nine lines and the 1 GHz clock, as in rx_slice
    for b in range(BRANCHES):
        lines.append(f"XC{b} l{b}p l{b}n {data_name(b)} {data_name(b)}_b vbn vcc vdd 0 cml2cmos")
    lines.append("XCK c1qp c1qn ck1c ck1cb vbn vcc vdd 0 cml2cmos")

    outs = " ".join(f"q{k}" for k in range(BRANCHES * OUTPUTS))
    data = " ".join(data_name(b) for b in range(BRANCHES))
    lines.append(f"XTREE {data} ck1c ck1cb {outs} ck250 rst vdd_branch vdd_div 0 cmos_tree")

    # The logic's input on every line and on ck250: one flip-flop D pin (1.4 fF in the
    # kit's standard-cell Liberty, typ) and 10 fF of wire est
    for k in range(BRANCHES * OUTPUTS):
        lines.append(f"Cq{k} q{k} 0 11.4f")
    lines.append("Cck250 ck250 0 12.3f")

    lines.append(".options method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 maxord=2 rshunt=1e9")
    lines.append(".save " + " ".join(f"v({n})" for n in saves))
    lines.append(f".tran 1p {tstop:.4e} 0 {STEP_MAX:.1e}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def saved_nets(devices, extra):
    nets = {n for d in devices for n in d.nodes if n != "0"}
    return sorted(nets | set(extra))


def run(text, folder, name):
    """ngspice in batch mode, waveforms to a binary raw file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit_text())
    (folder / name).write_text(text)
    rawfile = folder / (Path(name).stem + ".raw")
    if rawfile.exists():
        rawfile.unlink()
    out = spice.run_batch(folder, name, rawfile, timeout=TIMEOUT_S)
    return out, rawfile


def words(t, w, vdd, first):
    """The tree's outputs sampled at the logic's capture edge, the falling ck250."""
    edges = timing.crossings(t, w("ck250"), vdd / 2, False)
    edges = edges[edges > first][:WORDS]
    if edges.size < WORDS:
        raise TreeError(f"only {edges.size} falling ck250 edges after {first * 1e9:.1f} ns, "
                        f"{WORDS} needed")
    streams = []
    for b in range(BRANCHES):
        outs = [np.interp(edges, t, w(f"q{OUTPUTS * b + k}")) > vdd / 2
                for k in range(OUTPUTS)]
        streams.append(np.column_stack(outs).reshape(-1).astype(np.uint8))
    return streams


def compare(sent, streams, window):
    """Every line against its own sent bits at one latency common to all lines (they
    share their launch edge and clocks); the latency with the fewest errors wins."""
    if len(sent) != len(streams):
        raise ValueError("one sent pattern a line")
    size = min(s.size for s in streams)
    if size == 0:
        raise ValueError("no received bits")
    best = None
    for latency in range(window):
        if any(latency + size > b.size for b in sent):
            break
        per_line = [int(np.count_nonzero(b[latency:latency + size] != s[:size]))
                    for b, s in zip(sent, streams)]
        if best is None or sum(per_line) < sum(best[1]):
            best = (latency, per_line)
    if best is None:
        raise ValueError("sent patterns too short for the received words")
    return best[0], best[1], size


def analyse(cfg, devices, rawfile, sent):
    vdd = cfg["vdd"]
    data = raw.Raw(rawfile)
    t = data.time()
    first = CK4_START + SETTLE

    def w(net):
        return data.wave(net)

    # every line must change on a rising quadrature 2 GHz edge, once the bias has settled
    q2 = timing.crossings(t, w("c2qp") - w("c2qn"), 0.0, True)
    launch = []
    for b in range(BRANCHES):
        moves = timing.all_crossings(t, w(f"l{b}p") - w(f"l{b}n"), 0.0)
        moves = moves[moves > CK4_START + LAUNCH_AFTER]
        if moves.size < 10:
            raise TreeError(f"line {b} changed only {moves.size} times")
        launch.append((moves - q2[np.searchsorted(q2, moves, side="right") - 1]).max())
    print(f"launch_max_ps = {max(launch) * 1e12:.1f}")
    if max(launch) > 0.5 * BIT / 2:
        raise TreeError(f"a line changed {max(launch) * 1e12:.0f} ps after the rising 2 GHz "
                        "edge, not launched by it")

    # bits: 64 data outputs and 8 error outputs against their lines' sent bits
    streams = words(t, w, vdd, first)
    latency, per_line, size = compare(sent, streams, WINDOW_BITS)
    if size < MIN_BITS:
        raise TreeError(f"{size} bits compared a line, fewer than {MIN_BITS}")
    total = sum(per_line)
    aligned = total <= 0.05 * size * BRANCHES
    print("line errors: " + " ".join(str(e) for e in per_line))
    print(f"latency_bits = {latency}")
    print(f"errors = {total if aligned else size * BRANCHES}")
    print(f"bits_per_line = {size}")
    print(f"lines = {OUTPUTS * (BRANCHES - 1) if aligned else 0}")
    print(f"error_lines = {OUTPUTS if aligned else 0}")

    # set-up and hold of the first 1:2's two capture latches, every branch (R6)
    setups, holds = [], []
    for b in range(BRANCHES):
        su, ho = [], []
        for latch, clk, clkb in (("1ma", "ck1b", "ck1"), ("1mb", "ck1", "ck1b")):
            r = timing.latch_timing(t, w(data_name(b)), w(f"xtree.xb{b}.{latch}"),
                                    w(f"xtree.{clk}"), w(f"xtree.{clkb}"), vdd / 2,
                                    start=first, stop=t[-1] - 1e-9)
            if r.setup.size < 10 or r.hold.size < 10:
                raise TreeError(f"branch {b} latch {latch}: {r.setup.size} set-up and "
                                f"{r.hold.size} hold readings over {r.closings} closing edges")
            su.append(r.setup.min())
            ho.append(r.hold.min())
        setups.append(min(su))
        holds.append(min(ho))
        print(f"branch {b}: set-up {min(su) * 1e12:.1f} ps, hold {min(ho) * 1e12:.1f} ps")
    print(f"setup_ps = {min(setups) * 1e12:.1f}")
    print(f"hold_ps = {min(holds) * 1e12:.1f}")

    # outputs after the rising 250 MHz edge at the logic's clock pin (S3)
    delays = timing.output_delays(t, [w(f"q{k}") for k in range(BRANCHES * OUTPUTS)],
                                  w("ck250"), vdd / 2, start=first)
    print(f"delay_min_ns = {delays.min() * 1e9:.4f}")
    print(f"delay_max_ns = {delays.max() * 1e9:.4f}")

    # thin-oxide stress over every sg13_lv device, once the supplies are up
    worst = stress.worst(devices, data.blocks(), data.columns, start=CK4_START)
    order = np.argsort(worst)[::-1]
    print(f"devices over {LIMIT_V} V: {int((worst > LIMIT_V).sum())} of {len(devices)}")
    for k in order[:3]:
        print(f"  {devices[k].path} ({devices[k].model}): {worst[k]:.3f} V")
    print(f"stress_v = {worst.max():.4f}")


def main():
    started = time.process_time()
    cfg = settings()
    folder = cfg["folder"]
    print(f"tree corner {cfg['corner']}, vcc {cfg['vcc']} V, vdd {cfg['vdd']} V")
    tstop = CK4_START + SETTLE + (WORDS + 1) * OUTPUTS * BIT
    count = int((tstop - CK4_START) / BIT) + 2
    sent = line_bits(count)
    texts = [cfg["netlist"].read_text()] + [p.read_text() for p in level_files()]
    devices = netlist.thin_oxide_devices(texts + [deck(cfg, sent, tstop, ["vdd"])])
    print(f"thin_oxide_devices = {len(devices)}")
    extra = ["ck250", "xtree.ck1", "xtree.ck1b", "vdd", "c2qp", "c2qn"]
    extra += [f"l{b}{side}" for b in range(BRANCHES) for side in "pn"]
    extra += [data_name(b) for b in range(BRANCHES)]
    extra += [f"xtree.xb{b}.{n}" for b in range(BRANCHES) for n in ("1ma", "1mb")]
    extra += [f"q{k}" for k in range(BRANCHES * OUTPUTS)]
    text = deck(cfg, sent, tstop, saved_nets(devices, extra))
    _, rawfile = run(text, folder, "tree.sp")
    analyse(cfg, devices, rawfile, sent)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + time.process_time() - started
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (TreeError, spice.SpiceError, raw.RawError, ValueError) as exc:
        print(f"tree: {exc}", file=sys.stderr)
        sys.exit(1)
