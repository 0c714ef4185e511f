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

from korspec import netlist, params, prbs, pwl, raw, spice, stress, timing  # noqa: E402

CORNER_FILES = ("signoff/korspec.limits.toml", "benches/crossed.toml")   # locked, crossed
LEVELS = ["div2", "cmos_clocks", "cmos_branch", "cmos_tree"]
BRANCHES = 9              # eight HBT lines and the error line
OUTPUTS = 8               # a branch's outputs, q(8b) earliest
LIMIT_V = 1.32            # thin-oxide limit between any two terminals

# bench settings
OFFSETS = [14 * b for b in range(BRANCHES)]   # each line's place in the PRBS7 period
PERIOD_BITS = 127         # PRBS7
BIT = 500e-12             # a line's bit at 2 Gb/s
CK2_PERIOD = 500e-12
CMOS_RAMP = (0.1e-9, 0.4e-9)   # power-up run: the CMOS supplies rise between these times
POWER_UP = 2e-9           # power-up run's length
SETTLED_V = 10e-3         # its largest move over the last 0.1 ns, thermal nodes aside
RESET_AT = 0.1e-9         # the dividers' reset falls
CLOCK_START = 0.3e-9      # the 2 GHz clocks leave their held level
CLOCK_SHARPNESS = 5.0     # tanh of a cosine, 20 % to 80 % in about 22 ps
EDGE = 20e-12             # data edges, 0 to 100 %
# The reset holds ck250 high, so it first falls about 1.7 ns after the clocks start
# (typ), on a word of the held levels; the next holds bits from before the first launch.
SKIP_WORDS = 2            # falling ck250 edges before the compared words
FIRST_CAPTURE = 2.5e-9    # clock start to the first falling ck250, with a margin
WORDS = 16                # 250 MHz words compared per line (128 bits)
MIN_OUTPUT_BITS = 15      # compared bits per output
STEP_MAX = 10e-12         # transient step limit, from notes/tree-step.md
# The power-up run only sets the held start. At fast_cold_rcwide it stopped at 125 ps
# with a 10 ps limit, on an emitter follower after true gmin stepping, and ran at 2 ps.
POWER_STEPS = (10e-12, 2e-12)
TIMEOUT_S = 3600          # each ngspice run's wall time; 1,960 s seen on a loaded machine
WINDOW_BITS = 48          # latency search, in bits of a line
# gminfactor: gmin stepping in steps of 100 over the HBT latches' self-heating fold
OPTIONS = (".options method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 maxord=2 rshunt=1e9 "
           "gminfactor=100")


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
    """The nine lines' data: one PRBS7, each line OFFSETS[b] bits into its period."""
    whole = prbs.prbs7(max(OFFSETS) + count)
    return [whole[k:k + count] for k in OFFSETS]


def level_files():
    return [ROOT / "cells/levels" / f"{name}.spice" for name in LEVELS]


def data_name(b):
    return "cmerr" if b == BRANCHES - 1 else f"cm{b}"


def clock_source(name, plus, minus, start, sign):
    """A 2 GHz bench clock side that holds its level until START, then runs."""
    omega = 2 * np.pi / CK2_PERIOD
    shape = (f"tanh({CLOCK_SHARPNESS}*cos({omega:.6e}*uramp(time-{start:.6e})))"
             f"/tanh({CLOCK_SHARPNESS})")
    return f"{name} {plus} {minus} V = {sign}0.15*{shape}"


def data_start():
    """Bit 0 starts at the first falling quadrature edge, so each master latch
    samples a bit in its middle, at the rising edge."""
    return CLOCK_START + CK2_PERIOD / 2


def circuit(cfg, sent, tstop, powering=False):
    """The bench circuit: 2 GHz bench clocks, master-slave HBT launch latches, the 1 GHz
    divider, ten cml2cmos and cmos_tree. POWERING gives the power-up run's circuit:
    the CMOS supplies rise, the reset stays asserted, clocks and data stand still."""
    lines = ["* korspec tree", f".include {cfg['header']}", f".include {cfg['netlist']}"]
    lines += [f".include {path}" for path in level_files()]

    # The bias is the bias cell's reference diode with a 0.5 pF filter as a plain
    # capacitor: the cell's own 3.7 pF behind 1.9 kohm would take about 20 ns to settle.
    lines.append("Vcc vcc 0 {vcc}")
    if powering:
        lines.append(f"Vdd vdd 0 PWL(0 0 {CMOS_RAMP[0]:.3e} 0 {CMOS_RAMP[1]:.3e} {{vdd}})")
    else:
        lines.append("Vdd vdd 0 {vdd}")
    lines.append("Vbr vdd vdd_branch 0\nVdv vdd vdd_div 0")
    lines.append("Iref vcc vbn 100u")
    lines.append("XMB vbn vbn 0 0 sg13_lv_nmos w=2.7u l=0.5u")
    lines.append("Cbias vbn 0 0.5p")

    # The reset, as the slice's buffer drives it, holds the dividers at the operating
    # point and falls before the clocks run, so they start from the state it sets.
    if powering:
        lines.append("Vrst rst_source 0 {vdd}")
    else:
        lines.append(f"Vrst rst_source 0 PWL(0 {{vdd}} {RESET_AT:.4e} {{vdd}} "
                     f"{RESET_AT + 50e-12:.4e} 0)")
    lines.append("Rrst rst_source rst 1k\nCrst rst 0 30f")

    # 2 GHz at L1 (vcc - 0.15 V, 0.15 V per side), 50 ohm per side, in place of the
    # latch loop of the slice's 4 GHz divider; its followers and wire stay, so the
    # in-phase clock, a quarter period ahead, drives the 1 GHz divider and the quadrature
    # clock the launch latches, as in rx_slice. Both sit high at the operating point,
    # where the divider's latch i then follows its reset latch q. B sources set no
    # breakpoints.
    lines.append("Vckcm ckcm 0 {vcc-0.15}")
    begin = 1.0 if powering else CLOCK_START
    for name, start in (("c2", begin), ("c2q", begin + CK2_PERIOD / 4)):
        lines.append(clock_source(f"B{name}p", f"s{name}p", "ckcm", start, "+"))
        lines.append(clock_source(f"B{name}n", f"s{name}n", "ckcm", start, "-"))
        lines.append(f"R{name}p s{name}p l{name}p 50\nR{name}n s{name}n l{name}n 50")
    lines.append("XEI lc2p lc2n c2p c2n vbn vcc 0 emfol ief=0.2m")
    lines.append("XEQ lc2qp lc2qn c2qp c2qn vbn vcc 0 emfol ief=0.6m")
    lines.append("Cc2p c2p 0 30f\nCc2n c2n 0 30f\nCc2qp c2qp 0 30f\nCc2qn c2qn 0 30f")
    lines.append("XD1 c2p c2n c1p c1n c1qp c1qn rst vbn vcc 0 div2_l1 itail=0.4m")

    # line data at L1, 50 ohm per side
    lines.append("Vdcm dcm 0 {vcc-0.15}")
    for b, bits in enumerate(sent):
        points = pwl.nrz(bits, BIT, EDGE, 0.15, -0.15, start=data_start())
        points = np.vstack([points, [tstop + 1e-9, points[-1, 1]]])
        if powering:
            points = np.array([[0.0, points[0, 1]], [1.0, points[0, 1]]])
        lines.append(params.bench_source(f"Bd{b}p", f"sd{b}p", "dcm", points))
        lines.append(params.bench_source(f"Bd{b}n", f"sd{b}n", "dcm",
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

    lines.append(OPTIONS)
    return lines


def power_deck(lines, step_max=POWER_STEPS[0]):
    """The power-up run under the default solver: its operating point with the CMOS
    supplies at zero, then the supplies' rise; every node voltage to a file."""
    return "\n".join(lines + [".control", "set wr_singlescale", "set wr_vecnames",
                               "option numdgt=9",
                               f"tran 1p {POWER_UP:.3e} 0 {step_max:.1e}",
                               "wrdata tree_power.txt all", ".endc", ".end", ""])


def power_up(lines, folder, name, steps=POWER_STEPS, runner=None):
    """The power-up run at the first step limit, and at the next ones while ngspice
    stops on a time step too small; any other failure stops the bench."""
    runner = runner or (lambda deck, file: spice.run(deck, folder, file, timeout=TIMEOUT_S))
    for k, step in enumerate(steps):
        try:
            return runner(power_deck(lines, step), f"{name}_power.sp")
        except spice.SpiceError as exc:
            if "Timestep too small" not in str(exc) or k == len(steps) - 1:
                raise
            print(f"power-up run: time step too small at a {step * 1e12:.0f} ps limit; "
                  f"run again at {steps[k + 1] * 1e12:.0f} ps")


def held_state(path):
    """Every node voltage at the power-up run's end; device-internal and branch names
    are left out. The state must have settled."""
    if not path.is_file():
        raise TreeError(f"the power-up run wrote no {path.name}")
    # `wrdata all` writes the time scale once more among the vectors
    names = [n for n in path.read_text().split("\n", 1)[0].split()[1:]
             if n != "time" and not any(c in n for c in "#:(@[")]
    w = spice.read_wrdata(path, names)
    t = w["time"]
    if t[-1] < POWER_UP * 0.99:
        raise TreeError(f"the power-up run stopped at {t[-1] * 1e9:.3f} ns")
    if len(names) < 1000:
        raise TreeError(f"the power-up run wrote {len(names)} node voltages")
    late = t >= t[-1] - 0.1e-9
    # HBT thermal nodes (.t) settle over microseconds
    moves = {n: np.ptp(w[n][late]) for n in names if not n.endswith(".t")}
    worst = max(moves, key=moves.get)
    if moves[worst] > SETTLED_V:
        raise TreeError(f"{worst} still moved {moves[worst] * 1e3:.1f} mV at the end of "
                        "the power-up run")
    return {n: float(w[n][-1]) for n in names}


def tran_deck(lines, start, saves, tstop, step_max=STEP_MAX):
    """The transient from the power-up run's end, held by .ic lines. It runs under the
    default solver: under KLU it stopped (notes/tree-held-start.md)."""
    ic = [f".ic v({node})={value:.9g}" for node, value in sorted(start.items())]
    return "\n".join(lines + ic + [
        ".save " + " ".join(f"v({n})" for n in saves),
        f".tran 1p {tstop:.4e} 0 {step_max:.1e}", ".end", ""])


def saved_nets(devices, extra):
    nets = {n for d in devices for n in d.nodes if n != "0"}
    return sorted(nets | set(extra))


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(cfg, sent, folder, saves, tstop, step_max=STEP_MAX, name="tree"):
    """The power-up run, then the transient in batch mode, waveforms to a binary raw
    file. Returns the transient's log and the raw file."""
    folder = Path(folder)
    before = children_cpu()
    power_up(circuit(cfg, sent, tstop, powering=True), folder, name)
    print(f"power_up_cpu_s = {children_cpu() - before:.1f}")
    start = held_state(folder / "tree_power.txt")
    lines = circuit(cfg, sent, tstop)
    (folder / f"{name}.sp").write_text(tran_deck(lines, start, saves, tstop, step_max))
    rawfile = folder / f"{name}.raw"
    if rawfile.exists():
        rawfile.unlink()
    out = spice.run_batch(folder, f"{name}.sp", rawfile, timeout=TIMEOUT_S)
    return out, rawfile


def capture_edges(t, w, vdd):
    """The falling ck250 edges of the compared words, after SKIP_WORDS of them: the
    reset fixes which word comes first."""
    edges = timing.crossings(t, w("ck250"), vdd / 2, False)
    if edges.size < SKIP_WORDS + WORDS:
        raise TreeError(f"only {edges.size} falling ck250 edges, "
                        f"{SKIP_WORDS + WORDS} needed")
    return edges[SKIP_WORDS:SKIP_WORDS + WORDS]


def words(t, w, vdd, edges):
    """The tree's outputs sampled at the logic's capture edge, the falling ck250."""
    streams = []
    for b in range(BRANCHES):
        outs = [np.interp(edges, t, w(f"q{OUTPUTS * b + k}")) > vdd / 2
                for k in range(OUTPUTS)]
        streams.append(np.column_stack(outs).reshape(-1).astype(np.uint8))
    return streams


def transitions_seen(sent, latency, size):
    """Every output's compared bits must hold a rising and a falling change; returns
    the fewest compared bits on any output."""
    fewest = size
    for b, bits in enumerate(sent):
        for k in range(OUTPUTS):
            mine = bits[latency + k:latency + size:OUTPUTS]
            fewest = min(fewest, mine.size)
            pairs = {(int(x), int(y)) for x, y in zip(mine[:-1], mine[1:])}
            if not {(0, 1), (1, 0)} <= pairs:
                raise TreeError(f"output {OUTPUTS * b + k} sees only the bit pairs "
                                f"{sorted(pairs)}")
    return fewest


def compare(sent, streams, window):
    """Every line against its own sent bits at one latency common to all lines (they
    share their launch edge and clocks); the latency with the fewest errors wins."""
    if len(sent) != len(streams):
        raise ValueError("one sent pattern per line")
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


def timing_figures(t, w, vdd, first):
    """Worst set-up and hold per branch of the first 1:2's two capture latches at their
    own closing edges (R6), and every output's delay after the rising ck250 at the
    logic's pin (S3), from FIRST on."""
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
    delays = timing.output_delays(t, [w(f"q{k}") for k in range(BRANCHES * OUTPUTS)],
                                  w("ck250"), vdd / 2, start=first)
    return setups, holds, delays


def analyse(cfg, devices, rawfile, sent):
    vdd = cfg["vdd"]
    data = raw.Raw(rawfile)
    t = data.time()
    print(f"time_points = {data.points}")

    def w(net):
        return data.wave(net)

    # every line must change on a rising quadrature 2 GHz edge
    q2 = timing.crossings(t, w("c2qp") - w("c2qn"), 0.0, True)
    launch = []
    for b in range(BRANCHES):
        moves = timing.all_crossings(t, w(f"l{b}p") - w(f"l{b}n"), 0.0)
        moves = moves[moves > q2[0]]
        if moves.size < 10:
            raise TreeError(f"line {b} changed only {moves.size} times")
        launch.append((moves - q2[np.searchsorted(q2, moves, side="right") - 1]).max())
    print(f"launch_max_ps = {max(launch) * 1e12:.1f}")
    if max(launch) > 0.5 * BIT / 2:
        raise TreeError(f"a line changed {max(launch) * 1e12:.0f} ps after the rising 2 GHz "
                        "edge, not launched by it")

    # bits: 64 data outputs and 8 error outputs against their lines' sent bits
    edges = capture_edges(t, w, vdd)
    first = edges[0] - OUTPUTS * BIT
    streams = words(t, w, vdd, edges)
    latency, per_line, size = compare(sent, streams, WINDOW_BITS)
    if size < PERIOD_BITS:
        raise TreeError(f"{size} bits compared per line, fewer than a PRBS7 period")
    fewest = transitions_seen(sent, latency, size)
    if fewest < MIN_OUTPUT_BITS:
        raise TreeError(f"{fewest} bits compared on an output, fewer than {MIN_OUTPUT_BITS}")
    total = sum(per_line)
    aligned = total <= 0.05 * size * BRANCHES
    wrong = sum((sent[b][latency:latency + size] != streams[b][:size]).reshape(-1, OUTPUTS)
                .sum(axis=1) for b in range(BRANCHES))
    print("line errors: " + " ".join(str(e) for e in per_line))
    print("word errors: " + " ".join(str(e) for e in wrong))
    print(f"latency_bits = {latency}")
    print(f"errors = {total if aligned else size * BRANCHES}")
    print(f"bits_per_line = {size}")
    print(f"bits_per_output = {fewest}")
    print(f"lines = {OUTPUTS * (BRANCHES - 1) if aligned else 0}")
    print(f"error_lines = {OUTPUTS if aligned else 0}")

    setups, holds, delays = timing_figures(t, w, vdd, first)
    for b in range(BRANCHES):
        print(f"branch {b}: set-up {setups[b] * 1e12:.1f} ps, hold {holds[b] * 1e12:.1f} ps")
    print(f"setup_ps = {min(setups) * 1e12:.1f}")
    print(f"hold_ps = {min(holds) * 1e12:.1f}")
    print(f"delay_min_ns = {delays.min() * 1e9:.4f}")
    print(f"delay_max_ns = {delays.max() * 1e9:.4f}")

    # thin-oxide stress over every sg13_lv device
    worst = stress.worst(devices, data.blocks(), data.columns)
    order = np.argsort(worst)[::-1]
    print(f"devices over {LIMIT_V} V: {int((worst > LIMIT_V).sum())} of {len(devices)}")
    for k in order[:3]:
        print(f"  {devices[k].path} ({devices[k].model}): {worst[k]:.3f} V")
    print(f"stress_v = {worst.max():.4f}")


def stop_time():
    """Just after the last compared word's capture edge."""
    return CLOCK_START + FIRST_CAPTURE + (SKIP_WORDS + WORDS - 1) * OUTPUTS * BIT


def saves_for(devices):
    extra = ["ck250", "xtree.ck1", "xtree.ck1b", "vdd", "c2qp", "c2qn"]
    extra += [f"l{b}{side}" for b in range(BRANCHES) for side in "pn"]
    extra += [data_name(b) for b in range(BRANCHES)]
    extra += [f"xtree.xb{b}.{n}" for b in range(BRANCHES) for n in ("1ma", "1mb")]
    extra += [f"q{k}" for k in range(BRANCHES * OUTPUTS)]
    return saved_nets(devices, extra)


def main():
    started = time.process_time()
    cfg = settings()
    print(f"tree corner {cfg['corner']}, vcc {cfg['vcc']} V, vdd {cfg['vdd']} V")
    tstop = stop_time()
    sent = line_bits(int((tstop - data_start()) / BIT) + 2)
    lines = circuit(cfg, sent, tstop)
    texts = [cfg["netlist"].read_text()] + [p.read_text() for p in level_files()]
    devices = netlist.thin_oxide_devices(texts + ["\n".join(lines)])
    print(f"thin_oxide_devices = {len(devices)}")
    _, rawfile = run(cfg, sent, cfg["folder"], saves_for(devices), tstop)
    analyse(cfg, devices, rawfile, sent)
    cpu = children_cpu() + time.process_time() - started
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (TreeError, spice.SpiceError, raw.RawError, ValueError) as exc:
        print(f"tree: {exc}", file=sys.stderr)
        sys.exit(1)
