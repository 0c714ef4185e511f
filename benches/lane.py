"""The transistor lane: PRBS7 through transmitter, channel, pads and the slice, on the
codes and sampling phase that the logic finds on the model (benches/model.py --lane)."""
import re
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from korspec import fit  # noqa: E402
from korspec import bits as bitcheck  # noqa: E402
from korspec import energy, eye, params, prbs, pwl, spice, timing  # noqa: E402

UI = 62.5e-12
RATE = 1 / UI
LEVELS = ["emfol_pair", "spec_pair", "div2", "demux12", "demux14", "cmos_branch", "cmos_load",
          "cmos_clocks", "cmos_tree_lane", "rx_front", "rx_slice"]

# bench settings
PRBS_SEED = 0x5A          # victim PRBS7 start state
AGGRESSOR_ORDER = 9       # aggressor runs PRBS9 from its own seed
AGGRESSOR_SEED = 0x1C3
START = 0.4e-9          # transmitter's first edge
CK_START = 0.2e-9       # clock's first edge with no phase delay
SETTLE_BITS = 16          # codes and dividers settle before the compared bits
COMPARED_BITS = 136       # at least 127 PRBS7 bits reach the demultiplexer outputs
TAIL_BITS = 81            # latency of the HBT demultiplexer, then two 250 MHz words
LANE_BITS = 240           # the whole run, lead-in included, in UI
THR_LSB = 2e-3            # slicer threshold step at its input
TAP_LSB = 1e-3            # tail tap step at the summer output
TAP_MAX = 63
THR_DATA_MAX = 100
THR_ERR_MAX = 200
PARK_CODE = 100           # dummy slicer threshold, parked at full scale
CODES_AT = 0.6e-9         # the codes step from zero thresholds and taps here
TRAN_STEP = "1p"          # print step
TMAX = "2p"               # accuracy control (tool notes: TMAX sets the step)

# supply groups of rx_slice, with the multiplier that takes the lane's carried
# CMOS branch to the whole tree (eight data branches and the error branch)
SUPPLIES = {
    "vcc_fe": ("vcc", 1), "vcc_dfe": ("vcc", 1), "vcc_clk": ("vcc", 1), "vcc_dmx": ("vcc", 1),
    "vcc_c2c": ("vcc", 1), "vdd_c2c": ("vdd", 1), "vdd_code": ("vdd", 1),
    "vdd_branch": ("vdd", 9), "vdd_div": ("vdd", 1), "vdd_load": ("vdd", 1),
    "vcc_ref": ("vcc", 1),
}


RAMPED = ("vdd_c2c", "vdd_branch", "vdd_div", "vdd_load")
RAMP = (0.1e-9, 0.4e-9)     # CMOS supplies rise between these times
# The dividers' reset falls here. The second 250 MHz word after release then holds line 0
# bits from the compared range only, and the third is read before the run ends: its
# rising ck250 comes 12.2 ns after release at typ and 12.8 ns at cold.
RESET_AT = 0.7e-9
RESET_EDGE = 50e-12
RESET_SOURCE = 1e3          # ohm, a logic output


class LaneError(RuntimeError):
    pass


def slice_ports():
    text = (ROOT / "cells/levels/rx_slice.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    m = re.search(r"^\.subckt\s+rx_slice\s+(.*)$", text, re.M | re.I)
    if not m:
        raise LaneError("cells/levels/rx_slice.spice has no .subckt rx_slice line")
    return [p for p in m.group(1).split() if "=" not in p]


def bits_of(code, width):
    return [(code >> i) & 1 for i in range(width)]


def signed_code(value, lsb, limit, width):
    """Sign-magnitude code of VALUE in steps of LSB: magnitude bits, then the sign bit."""
    code = int(round(abs(value) / lsb))
    clamped = code > limit
    code = min(code, limit)
    return bits_of(code, width) + [1 if value < 0 and code else 0], clamped


def code_levels(codes, vdd):
    """Static code pins as sources: port name -> volts."""
    levels = {}
    levels.update({f"tcode{i}": b * vdd for i, b in enumerate(bits_of(codes["term"], 5))})
    levels.update({f"boost{i}": b * vdd for i, b in enumerate(bits_of(codes["boost"], 3))})
    for name in ("ep", "en", "op", "on", "x", "d"):
        word, _ = signed_code(codes["thr_" + name] * THR_LSB, THR_LSB,
                              THR_ERR_MAX if name in ("x", "d") else THR_DATA_MAX, 8)
        levels.update({f"thr_{name}{i}": b * vdd for i, b in enumerate(word)})
    for k in (2, 3, 4):
        word, _ = signed_code(codes[f"tap{k}"] * TAP_LSB, TAP_LSB, TAP_MAX, 6)
        levels.update({f"tap{k}_{i}": b * vdd for i, b in enumerate(word)})
    levels["mute"] = 0.0
    return levels


def bench_source(element, plus, minus, points):
    """A breakpoint-free bench source, `B... V = pwl(time, ...)`. A PWL V source puts a
    breakpoint at every corner of its wave, and the simulator steps down to each."""
    pairs = [f"{t:.6e}, {v:.6g}" for t, v in points]
    rows = [", ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4)]
    return f"{element} {plus} {minus} V = pwl(time, " + ",\n+ ".join(rows) + ")"


def nrz_source(name, node_p, node_n, pattern, start):
    """One side pair of a transmitter EMF: +-0.4 V a side, 20 ps edges, so that
    800 mVppd reach a matched load through txside's 50 ohm a side. Each starts at
    its mid level, because the operating point charges the AC-coupling capacitors."""
    points = pwl.nrz(pattern, UI, 20e-12, 0.4, -0.4, start=start, initial=0.0)
    negative = np.column_stack([points[:, 0], -points[:, 1]])
    return (bench_source(f"B{name}p", node_p, "0", points) + "\n"
            + bench_source(f"B{name}n", node_n, "0", negative) + "\n")


def bench_part(cfg, victim, aggressor, codes, ck_delay, tstop, start_codes=None):
    """Transmitter, channel, clock, reference, supplies and code sources: every
    part of a deck outside the slice."""
    levels = code_levels(codes, cfg["vdd"])
    # The codes start as START_CODES and step at CODES_AT, as the logic writes them
    # after power-up. With zero thresholds and taps at t = 0 the operating point
    # converges; other codes at t = 0 can leave gmin stepping on a fold in the summer's
    # taps (notes/lane-op-convergence.md).
    initial = code_levels(start_codes, cfg["vdd"]) if start_codes else levels
    lines = ["* korspec lane", f".include {cfg['header']}", f".include {cfg['netlist']}"]
    for level in LEVELS:
        path = ROOT / "cells/levels" / f"{level}.spice"
        if path.exists():
            lines.append(f".include {path}")
    lines.append(f".include {ROOT / 'benches/parts/channel.spice'}")

    # transmitter, transmit pads and AC coupling, channel, aggressor far end
    lines.append(nrz_source("tx", "tx_p", "tx_n", victim, START))
    lines.append(nrz_source("ag", "ag_p", "ag_n", aggressor, START + cfg["aggressor_delay"]))
    lines.append("Xtx tx_p tx_n ag_p ag_n ch_tp ch_tn ch_ap ch_an 0 txside")
    lines.append("Xch ch_tp ch_tn ch_ap ch_an padp padn agr_p agr_n 0 channel")
    lines.append("Xag agr_p agr_n 0 farterm")

    # clock: 8 GHz, 20 ps edges, 50 ohm a side, AC-coupled; it starts at its mid
    # level so the coupling capacitors hold no offset
    cycles = int(tstop / (2 * UI)) + 2
    clock = pwl.nrz([1, 0] * cycles, UI, 20e-12, 0.4, -0.4, start=CK_START + ck_delay,
                    initial=0.0)
    lines.append(bench_source("Bckp", "ck_ep", "0", clock))
    lines.append(bench_source("Bckn", "ck_en", "0",
                              np.column_stack([clock[:, 0], -clock[:, 1]])))
    lines.append("Rckp ck_ep ck_op 50\nRckn ck_en ck_on 50")
    lines.append("Cckp ck_op ck8p 10p\nCckn ck_on ck8n 10p")

    # reference current on its own supply, so that its power is counted; supplies by
    # group; codes
    lines.append("Iref vcc_ref iref 100u")
    # The CMOS supplies rise over the first 0.3 ns, as at power-up, with the dividers'
    # reset held high until RESET_AT.
    for name, (rail, _) in SUPPLIES.items():
        if name in RAMPED:
            lines.append(f"V{name} {name} 0 PWL(0 0 {RAMP[0]:.4e} 0 {RAMP[1]:.4e} {cfg[rail]})")
        else:
            lines.append(f"V{name} {name} 0 {{{rail}}}")
    lines.append(f"Vreset reset_source 0 PWL(0 {{vdd}} {RESET_AT:.4e} {{vdd}} "
                 f"{RESET_AT + RESET_EDGE:.4e} 0)")
    lines.append(f"Rreset reset_source reset {RESET_SOURCE:g}")
    for name, value in levels.items():
        first = initial[name]
        if first == value:
            lines.append(f"Vc_{name} {name} 0 {value:.4f}")
        else:
            lines.append(f"Vc_{name} {name} 0 PWL(0 {first:.4f} {CODES_AT:.4e} {first:.4f} "
                         f"{CODES_AT + 20e-12:.4e} {value:.4f})")
    return lines


OPTIONS = (".options method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 maxord=2 rshunt=1e9 "
           "gminfactor=100")
# rshunt: the summer's DAC gate nodes stall the operating point without it.
# gminfactor: gmin stepping in steps of 100 rather than 10 steps over the fold that
# the latches' self-heating makes at slow (notes/lane-op-convergence.md); with it the
# operating point converged at all four corners, without it not at slow


def deck(cfg, victim, aggressor, codes, ck_delay, tstop, probes, wrfile, start_codes=None):
    """The whole slice behind the bench, as a list of lines without a control block."""
    lines = bench_part(cfg, victim, aggressor, codes, ck_delay, tstop, start_codes)
    ports = slice_ports()
    lines.append("Xrx " + " ".join("0" if port == "gnd" else port for port in ports)
                 + " rx_slice")

    # the logic's inputs on the tree's outputs: a flip-flop's data input on each line
    # and a clock-tree buffer on ck250, on the logic's own supply (not counted)
    lines.append("Vlogic vdd_logic 0 {vdd}")
    for k in range(8):
        lines.append(f"XLN{k} 0 q{k} 0 0 sg13_lv_nmos w=0.42u l=0.13u")
        lines.append(f"XLP{k} vdd_logic q{k} vdd_logic vdd_logic sg13_lv_pmos w=0.64u l=0.13u")
        lines.append(f"CLW{k} q{k} 0 10f")
    lines.append("XLNC 0 ck250 0 0 sg13_lv_nmos w=1.2u l=0.13u")
    lines.append("XLPC vdd_logic ck250 vdd_logic vdd_logic sg13_lv_pmos w=1.8u l=0.13u")
    lines.append("CLWC ck250 0 30f")
    return lines


def operating_point(cfg, folder, name, lines):
    """Operating point with the default (sparse) solver; every node's voltage. The
    transient runs under KLU, whose own operating point fails at slow (tool notes),
    so the transient deck takes these as initial conditions."""
    text = "\n".join(lines + [OPTIONS, ".control", f"op", f"print all > {name}_op.txt",
                              ".endc", ".end", ""])
    spice.run(text, folder, f"{name}_op.sp")
    path = Path(folder) / f"{name}_op.txt"
    if not path.exists():
        raise LaneError(f"the operating point of {name} wrote no {path.name}")
    values = {}
    for line in path.read_text().splitlines():
        m = re.match(r"^\s*([^\s=]+)\s*=\s*([-+\d.eE]+)\s*$", line)
        if m and "#" not in m.group(1) and ":" not in m.group(1) and "(" not in m.group(1):
            values[m.group(1)] = float(m.group(2))
    if len(values) < 50:
        raise LaneError(f"the operating point of {name} gave {len(values)} node voltages")
    return values


def transient(cfg, folder, name, lines, start, tstop, probes, wrfile):
    """KLU transient from the sparse solver's operating point, saving the probes only."""
    ic = [f".ic v({node})={value:.9g}" for node, value in start.items()]
    control = [".control", "save " + " ".join(probes), "option klu",
               f"tran {TRAN_STEP} {tstop:.4e} 0 {TMAX}",
               "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
               "wrdata " + wrfile + " " + " ".join(probes), ".endc", ".end", ""]
    spice.run("\n".join(lines + ic + [OPTIONS] + control), folder, f"{name}.sp")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def crossings(t, v, rising=True):
    """Times at which V crosses zero, interpolated; rising or falling."""
    s = np.sign(v)
    idx = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0)) if rising else \
        np.flatnonzero((s[:-1] > 0) & (s[1:] <= 0))
    return t[idx] - v[idx] * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def diff(w, p, n):
    return w[p] - w[n]


PROBES = {
    "se": ("v(xrx.sep)", "v(xrx.sen)"),
    "so": ("v(xrx.sop)", "v(xrx.son)"),
    "cks": ("v(xrx.cksp)", "v(xrx.cksn)"),
    "ck2": ("v(xrx.c2qp)", "v(xrx.c2qn)"),
    "err": ("v(xrx.erp)", "v(xrx.ern)"),
}
LINES = [f"l{k}" for k in range(8)]
# lines 0-3 carry the even phase, 4-7 the odd, each in order of arrival
LINE_ORDER = [0, 2, 4, 6, 1, 3, 5, 7]
# q0..q7 of cmos_branch hold eight consecutive bits of line 0, q0 the earliest
# (traced through the three 1:2 stages of cells/levels/cmos_branch.spice; the branch
# bench reads them in the same order); the reset sets the word boundary
BRANCH_ORDER = list(range(8))
ALIGN_WINDOW = 64         # latency search, in bits
CMOS = [f"q{k}" for k in range(8)]


# the first 1:2's two capture latches: output, clock pin and complementary clock pin
FIRST_STAGE = (("v(xrx.xtree.xb0.1ma)", "v(xrx.xtree.ck1b)", "v(xrx.xtree.ck1)"),
               ("v(xrx.xtree.xb0.1mb)", "v(xrx.xtree.ck1)", "v(xrx.xtree.ck1b)"))
FIRST_STAGE_PROBES = ["v(xrx.xtree.xb0.1ma)", "v(xrx.xtree.xb0.1mb)", "v(xrx.xtree.ck1b)"]


def first_stage_timing(t, w, vdd, first, last):
    """Worst set-up and hold of the carried branch's two capture latches, each read at
    its own closing edge (korspec.timing.latch_timing), as the tree bench reads them."""
    setup, hold = [], []
    for q, clk, clkb in FIRST_STAGE:
        r = timing.latch_timing(t, w["v(xrx.cm0)"], w[q], w[clk], w[clkb], vdd / 2,
                                start=first, stop=last - 1e-9)
        if r.setup.size == 0 or r.hold.size == 0:
            raise LaneError(f"first CMOS 1:2, latch {q}: no set-up or hold reading over "
                            f"{r.closings} closing edges")
        setup.append(r.setup.min())
        hold.append(r.hold.min())
    return min(setup), min(hold)


# each phase's +h1 and -h1 sampling latch outputs, inside the drawn pair, and its retime
# output (cells/levels/spec_pair.spice, rx_slice.spice)
SPECULATION = {
    "e": dict(plus=("v(xrx.xpe.xlp.qap)", "v(xrx.xpe.xlp.qan)"),
              minus=("v(xrx.xpe.xlp.qbp)", "v(xrx.xpe.xlp.qbn)"),
              retime=("v(xrx.rep)", "v(xrx.ren)")),
    "o": dict(plus=("v(xrx.xpo.xlp.qap)", "v(xrx.xpo.xlp.qan)"),
              minus=("v(xrx.xpo.xlp.qbp)", "v(xrx.xpo.xlp.qbn)"),
              retime=("v(xrx.rop)", "v(xrx.ron)")),
}
SPECULATION_PROBES = [n for phase in SPECULATION.values() for pair in phase.values() for n in pair]


def probe_list():
    names = [n for pair in PROBES.values() for n in pair]
    names += [f"v(xrx.{l}p)" for l in LINES] + [f"v(xrx.{l}n)" for l in LINES]
    names += [f"v({q})" for q in CMOS] + ["v(ck250)", "v(xrx.cm0)", "v(xrx.xtree.ck1)"]
    names += FIRST_STAGE_PROBES
    names += SPECULATION_PROBES
    names += [f"i(v{name})" for name in SUPPLIES]
    return names


LINE_BIT = 8 * UI          # one bit of a 2 Gb/s line
# The reset fixes the word boundary. Counting line 0's launches from the first after
# the release, the k-th rising ck250 after it puts out launches 8k + WORD_LAST - 7 to
# 8k + WORD_LAST, q0 the earliest: the launch-to-word latency is a whole number of
# clock edges, whatever the corner (cells/levels/cmos_branch.spice).
WORD_LAST = 2
WORD_READ = 0.6e-9         # the tree's outputs change within 0.4 ns of the rising ck250


def branch_schedule(launches, edges, release, first_used, last):
    """The carried branch's words to compare: the index in LAUNCHES (line 0's launch
    edges) of the earliest bit of the first compared word, and the read instants of
    the compared words. A word is compared when all its bits are at or after launch
    FIRST_USED and it is read before LAST."""
    launches, edges = np.asarray(launches, float), np.asarray(edges, float)
    after = np.flatnonzero(launches > release)
    edges = edges[edges > release]
    if after.size == 0 or edges.size == 0:
        raise LaneError(f"no line 0 launch or no rising 250 MHz edge after the reset's "
                        f"release at {release * 1e9:.2f} ns")
    if (np.diff(launches[after]) > 1.5 * LINE_BIT).any():
        raise LaneError("line 0's launch edges after the reset's release are not regular")
    earliest = after[0] + 8 * np.arange(edges.size) + WORD_LAST - 7
    use = (earliest >= first_used) & (edges + WORD_READ < last)
    if use.any() and not (np.diff(np.flatnonzero(use)) == 1).all():
        raise LaneError("the compared 250 MHz words are not consecutive")
    if use.any() and earliest[use][-1] + 7 > after[-1]:
        raise LaneError("a compared word holds a bit launched after the run's last launch")
    return (int(earliest[use][0]) if use.any() else -1), edges[use] + WORD_READ


def compare_branch(line0_sent, branch, first, window=1):
    """The carried branch's eight outputs against line 0's sent bits: q0 of the
    first word is line0_sent[first]; with WINDOW w the boundaries first to
    first + w - 1 are tried (a diagnosis only: the reset fixes the boundary)."""
    words = min(q.size for q in branch)
    if first < 0 or first + window - 1 + 8 * words > len(line0_sent):
        raise LaneError(f"the branch's {words} words from line 0 bit {first} fall outside "
                        f"the {len(line0_sent)} bits sent on line 0")
    return bitcheck.compare(line0_sent[first:first + window - 1 + 8 * words], branch,
                            stride=8, order=BRANCH_ORDER, window=window, rotate=False)


# The error slicer decides summer E against the threshold that the logic trained
# (dLev + h1), so its line carries sign(y - threshold) and not the data (design review
# R7). Each sample is judged against the trained threshold itself: one that lies more than
# the tolerance above it must read one, one more than the tolerance below it must read
# zero, and one within the tolerance is not judged. The tolerance is the summer's noise
# plus one step of the error slicer's threshold at the trained code. The noise is the
# front end's .noise at summer E, which the parameter measurement takes at the corner
# (korspec.params, read_noise) and the model uses as its noise; the lane's transient
# itself has none. The judgement needs ERROR_MIN_ONES samples that must read one and as
# many that must read zero: with fewer, a line stuck at either level or a threshold far
# off could pass, so the bench then prints the counts and no mismatch figure.
#
# The line carries the decision on the bit ERROR_OFFSET after line 0's. The decimating
# flip-flop closes on the rising quadrature 2 GHz, which launches line 0, shortly before
# summer E's next closing edge; its retime latch then still holds the bit sampled one
# closing edge earlier, the bit 8 after the one that line 0 launches on the same edge.
# Both count from the same 2 GHz edge, so the dividers' start moves the rotation but not
# this offset (traced on the error path's nodes in a rerun of the lane at typ).
ERROR_OFFSET = 8
ERROR_MIN_ONES = 8
ERROR_MIN_ZEROS = 8


@dataclass
class ErrorCheck:
    offset: int          # bits from line 0's sample to the error line's
    samples: int         # line samples with a summer E sample
    ones: int            # samples more than the tolerance above the threshold
    zeros: int           # samples more than the tolerance below it
    mismatches: int      # of those, samples that the line decided otherwise
    lowest_one: float    # V, lowest margin that the line decided one, NaN if none
    highest_zero: float  # V, highest margin that the line decided zero, NaN if none

    @property
    def judged(self):
        return self.ones >= ERROR_MIN_ONES and self.zeros >= ERROR_MIN_ZEROS


def error_tolerance(noise, code, curve=None):
    """The summer's noise (V rms) plus one threshold step at CODE."""
    noise = float(noise)
    if not np.isfinite(noise) or noise <= 0:
        raise LaneError(f"the summer's noise reads {noise:g} V rms")
    upper = code + 1 if curve is None or code + 1 <= max(curve) else code
    step = abs(threshold_volts(upper, curve) - threshold_volts(upper - 1, curve))
    # a flat or wild curve there
    if not 0 < step < 10 * THR_LSB:
        raise LaneError(f"the error threshold's step at code {code} reads {step * 1e3:.3f} mV")
    return noise + step


def error_line_check(line, margin, first, tolerance, offset=ERROR_OFFSET):
    """The error line against summer E at the trained threshold. LINE holds the line's
    decisions at line 0's sampling instants; MARGIN[b] is summer E's sample of bit b less
    the trained threshold, NaN for a bit the error slicer does not decide; FIRST is the
    bit of line 0's first sample. Sample k is the decision on bit FIRST + 8 k + OFFSET."""
    line = np.asarray(line)
    margin = np.asarray(margin, dtype=float)
    if line.ndim != 1 or line.size == 0 or not np.isin(line, (0, 1)).all():
        raise LaneError("the error line holds no decisions, or values other than 0 and 1")
    if margin.ndim != 1 or not np.isfinite(margin).any():
        raise LaneError("no summer E sample to judge the error line by")
    if not np.isfinite(tolerance) or tolerance <= 0:
        raise LaneError(f"the error line's tolerance reads {tolerance:g} V")
    bits = first + offset + 8 * np.arange(line.size)
    inside = (bits >= 0) & (bits < margin.size)
    values = np.full(line.size, np.nan)
    values[inside] = margin[bits[inside]]
    have = np.isfinite(values)
    values, decided = values[have], line[have] == 1
    one, zero = values > tolerance, values < -tolerance
    wrong = np.count_nonzero(one & ~decided) + np.count_nonzero(zero & decided)
    return ErrorCheck(offset, int(have.sum()), int(one.sum()), int(zero.sum()), int(wrong),
                      float(values[decided].min()) if decided.any() else np.nan,
                      float(values[~decided].max()) if (~decided).any() else np.nan)


def error_line_search(line, margin, first, tolerance, offsets):
    """error_line_check at each of OFFSETS that finds a summer E sample for every line
    sample, as a diagnosis: the decimator's clock fixes the offset."""
    found = [error_line_check(line, margin, first, tolerance, k) for k in offsets]
    return [f for f in found if f.samples == np.asarray(line).size]


def report_error_line(err, tolerance, noise):
    """The error line's figures; no mismatch figure when too few samples judge it."""
    print(f"err_noise_mv = {noise * 1e3:.2f}")
    print(f"err_tolerance_mv = {tolerance * 1e3:.2f}")
    print(f"err_bits = {err.samples}")
    print(f"err_ones = {err.ones}")
    print(f"err_zeros = {err.zeros}")
    if err.judged:
        print(f"err_mismatch = {err.mismatches}")
    else:
        print(f"error line not judged: {err.ones} samples lie more than "
              f"{tolerance * 1e3:.2f} mV above the trained threshold and {err.zeros} below it, "
              f"against {ERROR_MIN_ONES} of each; {err.mismatches} of them mismatch")
    for name, value in (("lowest sample decided one", err.lowest_one),
                        ("highest sample decided zero", err.highest_zero)):
        if np.isfinite(value):
            print(f"error line: {name} {value * 1e3:.1f} mV from the trained threshold")


# the look-ahead pairs (design review M3): each slicer and retime latch is read at the end
# of the hold that follows its own closing edge, just before it reopens
SPEC_READ = 3e-12


@dataclass
class Speculation:
    bits: int            # slicer closing edges read
    disagree: int        # bits on which the +h1 and -h1 slicers decided differently
    select_errors: int   # of those, retime decisions other than the selected slicer's


def held(t, v, closing, opening):
    """A latch's decision after each of its CLOSING edges, read SPEC_READ before its
    next OPENING edge."""
    after = np.searchsorted(opening, closing, side="right")
    if (after >= opening.size).any():
        raise LaneError("a latch closes with no opening edge after it")
    return np.interp(opening[after] - SPEC_READ, t, v) > 0


def speculation_check(t, w, first, last):
    """Per phase, the bits from FIRST on which its two slicers disagreed, and on those the
    retime decisions that do not follow the slicer that the other phase's previous retime
    decision selects (select high passes the +h1 slicer). E's slicers close as the slicer
    clock falls and O's as it rises; each retime latch closes as its slicers reopen, and
    the other phase's retime latch closes on this phase's slicers' closing edge, so it
    holds the previous bit through this phase's decision."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or (np.diff(t) <= 0).any():
        raise LaneError("the speculation check needs an increasing time axis")
    for name in ["cks"] + list(SPECULATION):
        pairs = [PROBES["cks"]] if name == "cks" else SPECULATION[name].values()
        for p, n in pairs:
            if p not in w or n not in w:
                raise LaneError(f"the speculation check has no waveform {p} or {n}")
            for v in (w[p], w[n]):
                if np.shape(v) != t.shape or not np.isfinite(v).all():
                    raise LaneError(f"the waveform {p} or {n} is garbled")
    ck = diff(w, *PROBES["cks"])
    falling, rising = crossings(t, ck, rising=False), crossings(t, ck, rising=True)
    edges = {"e": (falling, rising), "o": (rising, falling)}
    found = {}
    for phase, other in (("e", "o"), ("o", "e")):
        closing, opening = edges[phase]
        used = closing[(closing >= first) & (closing <= last - 2 * UI)]
        # too few to read
        if used.size < 8:
            raise LaneError(f"phase {phase.upper()}: {used.size} slicer closing edges "
                            "inside the compared bits")
        after = np.searchsorted(opening, used, side="right")
        if after[-1] >= opening.size:
            raise LaneError(f"phase {phase.upper()}: its retime latch never closes after "
                            "the last slicer closing edge")
        plus = held(t, diff(w, *SPECULATION[phase]["plus"]), used, opening)
        minus = held(t, diff(w, *SPECULATION[phase]["minus"]), used, opening)
        select = held(t, diff(w, *SPECULATION[other]["retime"]), used, opening)
        retime = held(t, diff(w, *SPECULATION[phase]["retime"]), opening[after], closing)
        apart = plus != minus
        chosen = np.where(select, plus, minus)
        found[phase] = Speculation(int(used.size), int(apart.sum()),
                                   int(np.count_nonzero(apart & (retime != chosen))))
    return found


def band_clearance(samples, low, high):
    """Least distance of SAMPLES outside the band from LOW to HIGH; negative when one
    lies inside it, where the two slicers disagree."""
    samples = np.asarray(samples, dtype=float)
    return float(np.min(np.maximum(samples - high, low - samples)))


def report_speculation(found):
    for phase, s in found.items():
        print(f"spec_disagree_{phase} = {s.disagree}")
        print(f"spec_bits_{phase} = {s.bits}")
        if s.disagree == 0:
            print(f"phase {phase.upper()}: its +h1 and -h1 slicers decided alike on all "
                  f"{s.bits} bits read after the settling bits, so its select is not exercised")
    print(f"select_errors = {sum(s.select_errors for s in found.values())}")


# aperture: one slicer under test behind the clock buffer, data steps swept against
# its closing edge (design review P3)
STEP_SWING = 0.12         # per side at the slicer input, about the summer's h0
STEP_EDGE = 25e-12        # 0-100 %, about the summer output's edge
SUMMER_LOAD = 160         # ohm per side, the summer's load: the source impedance
STEP_LEAD = 2             # clock periods before the first step
COARSE_OFFSETS = np.arange(-15, 36, 5) * 1e-12
FINE_STEPS = np.arange(-4, 5) * 1.3e-12
APERTURE_PROBES = ["v(dp)", "v(dn)", "v(cksp)", "v(cksn)", "v(qp)", "v(qn)"]


def step_points(closing, offsets, edge, swing):
    """One side of the data: a step at each closing edge plus its offset, rising
    first, then alternating."""
    times, values, level = [0.0], [-swing], -swing
    for edge_at in np.asarray(closing) + np.asarray(offsets):
        times += [edge_at - edge / 2, edge_at + edge / 2]
        values += [level, -level]
        level = -level
    return np.column_stack((times, values))


def aperture_deck(cfg, offsets, wrfile):
    """Deck of the aperture sweep, and the source clock's closing edges."""
    period = 2 * UI
    cycles = STEP_LEAD + len(offsets) + 1
    closing = CK_START + UI + period * (STEP_LEAD + np.arange(len(offsets)))
    clock = pwl.nrz([1, 0] * cycles, UI, 20e-12, 0.4, -0.4, start=CK_START, initial=0.0)
    data = step_points(closing, offsets, STEP_EDGE, STEP_SWING)
    lines = ["* korspec aperture: one slicer behind the clock buffer, loaded as in the slice",
             f".include {cfg['header']}", f".include {cfg['netlist']}",
             "Vcc vcc 0 {vcc}", "Vdd vdd 0 {vdd}", "Iref vcc iref 100u",
             "XBIAS iref vbn vtt vcc vdd 0 bias"]

    # clock as in the lane
    lines.append(pwl.source_line("Vckp", "ck_ep", "0", clock))
    lines.append(pwl.source_line("Vckn", "ck_en", "0", np.column_stack([clock[:, 0], -clock[:, 1]])))
    lines += ["Rckp ck_ep ck_op 50", "Rckn ck_en ck_on 50", "Cckp ck_op ck8p 10p",
              "Cckn ck_on ck8n 10p", "XCK ck8p ck8n cksp cksn vbn vcc 0 clkbuf"]

    # data from the summer's common mode through its load
    lines.append("Vcm dcm vcc -0.3")
    lines.append(pwl.source_line("Vdp", "dsp", "dcm", data))
    lines.append(pwl.source_line("Vdn", "dsn", "dcm", np.column_stack([data[:, 0], -data[:, 1]])))
    lines += [f"Rdp dsp dp {SUMMER_LOAD}", f"Rdn dsn dn {SUMMER_LOAD}"]
    lines += ["* wire est", "Cdp dp 0 10f", "Cdn dn 0 10f"]

    # slicer under test at threshold code 0, into its mux
    lines.append("XS dp dn cksp cksn qp qn 0 0 0 0 0 0 0 0 0 0 vbn vcc vdd 0 slicer")
    lines += ["Vhi hi vcc 0", "Vlo lo vcc -0.3", "Vselp selp vcc -0.9", "Vseln seln vcc -1.2",
              "XMX qp qn hi lo selp seln mp mn vbn vcc 0 h1mux itail=1.2m"]

    # the buffer's other clock loads in the slice: four slicer latches and three retime
    # latches (the error path's at 0.6 mA), each the way round that the slice clocks it
    loads = [("cksp", "cksn", "1.2m")] * 2 + [("cksn", "cksp", "1.2m")] * 2 \
        + [("cksp", "cksn", "1.2m"), ("cksn", "cksp", "1.2m"), ("cksn", "cksp", "0.6m")]
    for k, (plus, minus, tail) in enumerate(loads):
        lines.append(f"XL{k} hi lo {plus} {minus} lq{k}p lq{k}n vbn vcc 0 cml_latch itail={tail}")

    # The clock starts at its mid level, where every latch is bistable, so the
    # operating point starts each latch in the state of its data; without this it
    # fails at fast.
    states = [f"v(lq{k}p)={{vcc}} v(lq{k}n)={{vcc-0.3}}" for k in range(len(loads))]
    lines.append(".nodeset v(qp)={vcc-0.3} v(qn)={vcc} " + " ".join(states))
    # The buffer's termination centre and outputs too: at slow, gmin stepping otherwise
    # meets a singular matrix at the termination resistor (notes/lane-aperture-slow.md).
    lines.append(".nodeset v(xck.cm)={0.8*vcc} v(cksp)={vcc-1.05} v(cksn)={vcc-1.05}")

    tstop = CK_START + cycles * period
    # no rshunt here: with it this deck's operating point fails at typ
    lines.append(".options method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 maxord=2 gminfactor=100")
    lines += [".control", "set wr_singlescale\nset wr_vecnames\noption numdgt=7",
              f"tran 1p {tstop:.4e} 0 2p", f"wrdata {wrfile} " + " ".join(APERTURE_PROBES),
              ".endc", ".end", ""]
    return "\n".join(lines), closing


def aperture_trials(t, data, clock, decision):
    """For each data crossing: its offset from the nearest closing edge, its
    direction, and whether the latch took the new value, read at the end of its hold."""
    closing = crossings(t, clock, rising=False)
    opening = crossings(t, clock, rising=True)
    rises = crossings(t, data, True)
    edges = np.concatenate([rises, crossings(t, data, False)])
    rising = np.arange(edges.size) < rises.size
    order = np.argsort(edges)
    edges, rising = edges[order], rising[order]
    offsets, taken, used = [], [], set()
    for edge, up in zip(edges, rising):
        nearest = int(np.argmin(np.abs(closing - edge))) if closing.size else -1
        later = opening[opening > closing[nearest]] if nearest >= 0 else opening[:0]
        if nearest < 0 or abs(edge - closing[nearest]) >= UI or later.size == 0:
            raise LaneError(f"the data crossing at {edge * 1e9:.4f} ns has no closing edge "
                            "within a UI, or no hold after it")
        if nearest in used:
            raise LaneError(f"two data crossings at the closing edge at "
                            f"{closing[nearest] * 1e9:.4f} ns")
        used.add(nearest)
        held = np.interp(later[0] - 3e-12, t, decision)
        offsets.append(edge - closing[nearest])
        taken.append((held > 0) == up)
    return np.array(offsets), rising, np.array(taken, bool)


def sampling_offset(offsets, took_new):
    """Data crossing offset at which the latch turns from the new value (crossing
    early) to the old (crossing late), and the bracket around it."""
    offsets = np.asarray(offsets, dtype=float)
    took_new = np.asarray(took_new, dtype=bool)
    if offsets.size == 0 or offsets.shape != took_new.shape:
        raise LaneError("no aperture trials")
    if took_new.all() or not took_new.any():
        raise LaneError(f"the latch took {'the new' if took_new.all() else 'the old'} value "
                        f"at every offset from {offsets.min() * 1e12:.1f} to "
                        f"{offsets.max() * 1e12:.1f} ps")
    latest_new, earliest_old = offsets[took_new].max(), offsets[~took_new].min()
    if latest_new > earliest_old:
        raise LaneError(f"the latch took the new value at {latest_new * 1e12:.1f} ps but the "
                        f"old at {earliest_old * 1e12:.1f} ps")
    return (latest_new + earliest_old) / 2, earliest_old - latest_new


def aperture_run(cfg, folder, offsets, name):
    """Source offsets of the steps, and each step's crossing offset at the slicer,
    direction and decision."""
    text, closing = aperture_deck(cfg, offsets, f"{name}.txt")
    spice.run(text, folder, f"{name}.sp")
    w = spice.read_wrdata(folder / f"{name}.txt", APERTURE_PROBES)
    measured, rising, took_new = aperture_trials(w["time"], w["v(dp)"] - w["v(dn)"],
                                                 w["v(cksp)"] - w["v(cksn)"],
                                                 w["v(qp)"] - w["v(qn)"])
    if measured.size != len(offsets):
        raise LaneError(f"{name}: {measured.size} trials read for {len(offsets)} steps")
    return np.asarray(offsets), measured, rising, took_new, buffer_delay(w, closing)


def buffer_delay(w, closing):
    """Source clock's closing edges to the buffered slicer clock's."""
    falls = crossings(w["time"], w["v(cksp)"] - w["v(cksn)"], rising=False)
    delays = []
    for edge in closing:
        later = falls[(falls > edge) & (falls < edge + UI)]
        if later.size == 0:
            raise LaneError(f"no buffered closing edge within a UI of {edge * 1e9:.4f} ns")
        delays.append(later[0] - edge)
    return float(np.median(delays))


def fine_offsets(offsets, measured, rising, took_new, delay=None):
    """Source offsets of the fine steps: FINE_STEPS around each direction's coarse
    crossover, rising steps first, then alternating. The coarse bracket is 10 ps
    wide a direction, so the fine steps cover it."""
    centre = {}
    for direction in (True, False):
        pick = rising == direction
        found, _ = sampling_offset(measured[pick], took_new[pick])
        centre[direction] = found + np.mean(offsets[pick] - measured[pick])
    return np.ravel([[centre[True] + step, centre[False] + step] for step in FINE_STEPS])


def measure_aperture(cfg, folder):
    """Offset from the slicer clock's closing zero crossing to the instant at which
    the slicer samples its input, for rising and falling steps: a coarse sweep,
    then 1.3 ps steps around its crossover."""
    folder = Path(folder) / "aperture"
    coarse = aperture_run(cfg, folder, COARSE_OFFSETS, "coarse")
    _, measured, rising, took_new, delay = aperture_run(cfg, folder, fine_offsets(*coarse), "fine")
    found = {d: sampling_offset(measured[rising == d], took_new[rising == d]) for d in (True, False)}
    return dict(aperture=float(np.mean([found[d][0] for d in found])), rising=found[True][0],
                falling=found[False][0], bracket=max(found[d][1] for d in found), clock_delay=delay)


def eye_plot(path, t, traces, corner):
    """Folded eye of each summer around its selected thresholds; TRACES maps a title
    to (waveform, instants, thresholds)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, len(traces), figsize=(8, 3.2), sharey=True)
    offsets = np.linspace(-UI, UI, 161)
    for axis, (title, (v, instants, thresholds)) in zip(np.atleast_1d(axes), traces.items()):
        for instant, threshold in zip(instants, thresholds):
            axis.plot(offsets / UI, (np.interp(instant + offsets, t, v) - threshold) * 1e3,
                      color="tab:blue", alpha=0.25, linewidth=0.6)
        axis.axvline(0, color="grey", linewidth=0.5)
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time from sampling instant (UI)")
    np.atleast_1d(axes)[0].set_ylabel("summer output - selected threshold (mV)")
    fig.suptitle(f"korspec lane, {corner} corner, transistors (schematic)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def threshold_volts(code, curve=None):
    """A slicer's threshold at CODE, referred to its input: the measured curve (code to
    volts) interpolated, or the nominal step where no curve is given."""
    if curve is None:
        return code * THR_LSB
    codes = sorted(curve)
    if not codes or not codes[0] <= code <= codes[-1]:
        raise LaneError(f"threshold code {code} lies outside the measured curve")
    return float(np.interp(code, codes, [curve[c] for c in codes]))


def summer_eyes(t, w, victim, codes, latency, aperture, first, last, curve=None):
    """Each summer's eye at its slicers' sampling instants (their clock's closing
    edge plus APERTURE), against the threshold the mux selects and against zero,
    and the summer's value at each instant with its bit index."""
    found = {}
    ck = diff(w, *PROBES["cks"])
    for phase, rising in (("se", False), ("so", True)):
        edges = crossings(t, ck, rising=rising)
        edges = edges[(edges > first) & (edges < last - UI)]
        index = np.rint((edges - START - latency) / UI).astype(int)
        keep = (index >= 1) & (index < victim.size)
        sampled, index = edges[keep] + aperture, index[keep]
        plus = threshold_volts(codes["thr_ep" if phase == "se" else "thr_op"], curve)
        minus = threshold_volts(codes["thr_en" if phase == "se" else "thr_on"], curve)
        thresholds = np.where(victim[index - 1] == 1, plus, minus)
        summer = diff(w, *PROBES[phase])
        try:
            selected = eye.eye(t, summer, UI, sampled, victim[index], thresholds)
            zero = eye.eye(t, summer, UI, sampled, victim[index])
        except ValueError as exc:
            raise LaneError(f"eye of summer {phase[1].upper()}: {exc}") from exc
        found[phase] = dict(eye=selected, zero=zero, instants=sampled,
                            samples=(np.interp(sampled, t, summer), index),
                            trace=(summer, sampled, thresholds))
    return found


def analyse(cfg, folder, w, victim, aggressor, codes, latency, tstop, aperture, noise,
            curve=None):
    """Bits, eyes, residual ISI, timing and energy from the PRBS run's waveforms;
    the slicers sample APERTURE after their clock's closing zero crossing and decide
    against CURVE (threshold code to volts, the nominal step without it); NOISE is the
    summer's, V rms."""
    folder = Path(folder)
    t = w["time"]
    first = START + SETTLE_BITS * UI + latency
    last = tstop - 0.2e-9

    # the eight HBT demultiplexer lines, sampled mid-bit after the 2 GHz launch edge
    launches = crossings(t, diff(w, *PROBES["ck2"]), rising=True)
    used = np.flatnonzero((launches > first) & (launches + 0.5e-9 < last))
    instants = launches[used] + 0.25e-9
    if instants.size < 4:
        raise LaneError(f"only {instants.size} 2 GHz launch edges in the run")
    lines = [bitcheck.sample(t, w[f"v(xrx.{l}p)"] - w[f"v(xrx.{l}n)"], instants) for l in LINES]
    hbt = bitcheck.compare(victim, lines, stride=8, order=LINE_ORDER, window=ALIGN_WINDOW)
    print(f"errors = {hbt.errors}")
    print(f"bits = {hbt.bits}")
    compared_lines = sum(1 for line in lines if line.size > 0) if hbt.aligned else 0
    print(f"lines = {compared_lines}")
    print(f"aligned = {int(hbt.aligned)}")
    print("line errors: " + " ".join(str(e) for e in hbt.line_errors))

    # line 0's place in the sent bits; the error line and the CMOS branch use it
    line0 = (hbt.start + (LINE_ORDER[0] + hbt.rotation) % 8) % 8

    # the carried CMOS branch (second review, case S1): its outputs against the sent
    # bits that HBT line 0 carries, each word at the boundary that the reset sets
    vdd = cfg["vdd"]
    ck250 = crossings(t, w["v(ck250)"] - vdd / 2, rising=True)
    # line 0's sample k, launched at launches[used[0] + k], is line0_sent[base + k]
    line0_sent = victim[line0::8]
    base = (hbt.start + (LINE_ORDER[0] + hbt.rotation) % 8) // 8
    earliest, cm_instants = branch_schedule(launches, ck250, RESET_AT, used[0], last)
    if cm_instants.size >= 2:
        branch = [bitcheck.sample(t, w[f"v({q})"], cm_instants, vdd / 2) for q in CMOS]
        start = base + earliest - used[0]
        cmos = compare_branch(line0_sent, branch, start)
        print(f"cmos_errors = {cmos.errors}")
        print(f"cmos_bits = {cmos.bits}")
        print(f"cmos_words = {cm_instants.size}")
        # the best boundary within half a word either way, as a diagnosis
        low = max(start - 4, 0)
        if low + 7 + 8 * cm_instants.size <= len(line0_sent):
            free = compare_branch(line0_sent, branch, low, window=8)
            print(f"cmos_boundary_best = {low + free.start - start}")
            print(f"cmos_boundary_best_errors = {free.best_errors}")
    else:
        print(f"cmos branch: {cm_instants.size} words of 250 MHz inside the run, too few to compare")
        print(f"cmos_errors = {COMPARED_BITS}")
        print("cmos_bits = 0")

    # set-up and hold at the first CMOS 1:2 of the carried branch (design review R6)
    setup, hold = first_stage_timing(t, w, vdd, first, last)
    print(f"cmos_setup_ps = {setup * 1e12:.1f}")
    print(f"cmos_hold_ps = {hold * 1e12:.1f}")

    # eyes at the slicers' sampling instants, against the selected +-h1 and against
    # zero, both summers (R9, R10)
    summers = summer_eyes(t, w, victim, codes, latency, aperture, first, last, curve)
    for phase, found in summers.items():
        name = phase[1]
        e, z = found["eye"], found["zero"]
        print(f"eye_mv_{name} = {e.height * 1e3:.1f}")
        print(f"eye_ui_{name} = {e.width:.3f}")
        print(f"eye_left_ui_{name} = {e.left:.3f}")
        print(f"eye_right_ui_{name} = {e.right:.3f}")
        print(f"eye_upper_mv_{name} = {e.upper * 1e3:.1f}")
        print(f"eye_lower_mv_{name} = {e.lower * 1e3:.1f}")
        print(f"eye_zero_mv_{name} = {z.height * 1e3:.1f}")
        print(f"eye_zero_ui_{name} = {z.width:.3f}")
    # the look-ahead pairs: the bits on which the speculation decided, and the select
    report_speculation(speculation_check(t, w, first, last))
    for phase, found in summers.items():
        names = ("thr_ep", "thr_en") if phase == "se" else ("thr_op", "thr_on")
        low, high = sorted(threshold_volts(codes[n], curve) for n in names)
        print(f"summer {phase[1].upper()}: its samples lie at least "
              f"{band_clearance(found['samples'][0], low, high) * 1e3:.1f} mV outside its "
              f"thresholds, {low * 1e3:.1f} and {high * 1e3:.1f} mV")

    # error line (design review R7, M6): the error slicer's decisions on summer E against
    # the trained threshold, one even bit in eight, at a fixed offset from line 0's
    error_line = bitcheck.sample(t, diff(w, *PROBES["err"]), instants)
    threshold = threshold_volts(codes["thr_x"], curve)
    tolerance = error_tolerance(noise, codes["thr_x"], curve)
    y, index = summers["se"]["samples"]
    margin = np.full(victim.size, np.nan)
    margin[index] = y - threshold
    print(f"err_threshold_mv = {threshold * 1e3:.1f}")
    if hbt.aligned:
        first0 = hbt.start + (LINE_ORDER[0] + hbt.rotation) % 8
        err = error_line_check(error_line, margin, first0, tolerance)
        report_error_line(err, tolerance, noise)
        # every offset within the search, as a diagnosis
        fits = error_line_search(error_line, margin, first0, tolerance,
                                 range(-ALIGN_WINDOW, ALIGN_WINDOW + 1))
        if fits:
            fewest = min(f.mismatches for f in fits)
            best = [f.offset for f in fits if f.mismatches == fewest]
            print(f"error line: the fewest mismatches of {len(fits)} offsets, {fewest}, at offsets "
                  f"{' '.join(str(b) for b in best)} (by design {ERROR_OFFSET})")
    else:
        print("error line: the HBT lines did not align, so it is not judged")

    traces = {f"summer {phase[1].upper()}": found["trace"] for phase, found in summers.items()}
    eye_plot(folder / "eye.png", t, traces, cfg["corner"])
    print(f"eye plot: {folder / 'eye.png'}")
    print(f"eye_mv = {min(f['eye'].height for f in summers.values()) * 1e3:.1f}")
    print(f"eye_ui = {min(f['eye'].width for f in summers.values()):.3f}")
    print(f"eye_zero_mv = {min(f['zero'].height for f in summers.values()) * 1e3:.1f}")
    print(f"eye_zero_ui = {min(f['zero'].width for f in summers.values()):.3f}")

    # residual ISI with the taps on: least squares over each summer's samples at
    # the sampling instants, victim and aggressor lags (design review L12, L13)
    print(f"aggressor_delay_ps = {cfg['aggressor_delay'] * 1e12:.1f}")
    for phase, found in summers.items():
        name = phase[1]
        y, index = found["samples"]
        try:
            pulse = fit.pulses(y, index, victim, aggressor, pre=1, post=8)
        except ValueError as exc:
            raise LaneError(f"residual ISI of summer {name.upper()}: {exc}") from exc
        for k, value in pulse.victim.items():
            print(f"isi_{name}_{'hpre' if k == -1 else f'h{k}'}_mv = {value * 1e3:.2f}")
        worst = max(pulse.aggressor, key=lambda k: abs(pulse.aggressor[k]))
        print(f"isi_{name}_xtalk_mv = {pulse.aggressor[worst] * 1e3:.2f}")
        print(f"isi_{name}_xtalk_lag = {worst}")
        print(f"isi_{name}_offset_mv = {pulse.offset * 1e3:.2f}")
        print(f"isi_{name}_rms_mv = {pulse.residual * 1e3:.2f}")
        print(f"isi_{name}_samples = {pulse.samples}")

    # energy by block group (design review R5); the tree counts nine carried branches
    currents = {name: w[f"i(v{name})"] for name in SUPPLIES}
    volts = {name: cfg[rail] for name, (rail, _) in SUPPLIES.items()}
    power = energy.supply_power(t, currents, volts, first, last)
    total_power = 0.0
    for name, (_, times) in SUPPLIES.items():
        scaled = power[name] * times
        total_power += scaled
        print(f"energy_{name}_pjb = {energy.energy_per_bit(scaled, RATE) * 1e12:.3f}")
    print(f"power_mw = {total_power * 1e3:.2f}")
    print(f"energy_pjb = {energy.energy_per_bit(total_power, RATE) * 1e12:.3f}")
    return dict(eye_mv=min(f["eye"].height for f in summers.values()) * 1e3,
                eye_ui=min(f["eye"].width for f in summers.values()),
                instants=np.concatenate([f["instants"] for f in summers.values()]))


def clock_phase(instant, clock_delay, aperture):
    """Delay of the bench clock that puts a slicer's closing edge plus its APERTURE on
    START + n UI + INSTANT; with no delay the source closes at CK_START + UI + n 2 UI
    and the buffer adds CLOCK_DELAY."""
    return float((START + instant - CK_START - UI - clock_delay - aperture) % UI)


def run(cfg, codes, instant, aggressor_delay, noise, curve=None):
    """The PRBS7 lane on CODES, the slicers sampling symbol n at START + n UI + INSTANT
    and the aggressor AGGRESSOR_DELAY late; NOISE is the summer's (V rms) and CURVE the
    slicers' measured threshold against code. Returns the worse summer's eye."""
    started = time.process_time()
    cpu_start = children_cpu()
    cfg = dict(cfg, aggressor_delay=aggressor_delay)
    folder = cfg["folder"] / "lane"
    print(f"lane corner {cfg['corner']}, vcc {cfg['vcc']} V, vdd {cfg['vdd']} V, transistors "
          "(schematic), on the codes that the logic found on the model")
    for name in ("term", "boost", "thr_ep", "thr_en", "thr_op", "thr_on", "thr_x", "tap2",
                 "tap3", "tap4"):
        print(f"lane_{name} = {codes[name]}")

    # the clock's phase that puts the slicers' sampling instant at INSTANT
    aperture = measure_aperture(cfg, folder)
    print(f"aperture_ps = {aperture['aperture'] * 1e12:.2f}")
    print(f"aperture_rising_ps = {aperture['rising'] * 1e12:.2f}")
    print(f"aperture_falling_ps = {aperture['falling'] * 1e12:.2f}")
    print(f"aperture_bracket_ps = {aperture['bracket'] * 1e12:.2f}")
    print(f"clock_delay_ps = {aperture['clock_delay'] * 1e12:.1f}")
    ck_delay = clock_phase(instant, aperture["clock_delay"], aperture["aperture"])
    latency = instant - aperture["aperture"]
    print(f"ck_phase_ps = {ck_delay * 1e12:.1f}")
    print(f"data_latency_ps = {instant * 1e12:.1f}")
    cpu_aperture = children_cpu() - cpu_start

    # the PRBS7 run, aggressor switching
    total = SETTLE_BITS + COMPARED_BITS + TAIL_BITS
    victim = prbs.prbs7(total, seed=PRBS_SEED)
    aggressor = prbs.prbs(AGGRESSOR_ORDER, total, seed=AGGRESSOR_SEED)
    tstop = START + total * UI
    if tstop > LANE_BITS * UI * (1 + 1e-9):
        raise LaneError(f"the run spans {tstop / UI:.1f} UI, over the {LANE_BITS} UI budget")
    # the operating point is solved on zero thresholds and taps; the codes step in at
    # CODES_AT (notes/lane-op-convergence.md)
    zero = dict(codes, thr_ep=0, thr_en=0, thr_op=0, thr_on=0, thr_x=0, tap2=0, tap3=0, tap4=0)
    names = probe_list()
    lines = deck(cfg, victim, aggressor, codes, ck_delay, tstop, names, "lane.txt",
                 start_codes=zero)
    cpu_mark = children_cpu()
    start = operating_point(cfg, folder, "lane", lines)
    cpu_op = children_cpu() - cpu_mark
    transient(cfg, folder, "lane", lines, start, tstop, names, "lane.txt")
    cpu_tran = children_cpu() - cpu_mark - cpu_op
    w = spice.read_wrdata(folder / "lane.txt", names)
    found = analyse(cfg, folder, w, victim, aggressor, codes, latency, tstop,
                    aperture["aperture"], noise, curve)

    # where the lane really sampled, against the instant asked for
    late = (found["instants"] - START - instant + UI / 2) % UI - UI / 2
    print(f"lane_instant_error_ps = {float(np.max(np.abs(late))) * 1e12:.2f}")

    cpu = children_cpu() - cpu_start + time.process_time() - started
    bits = tstop / UI
    print(f"bits_simulated = {bits:.1f}")
    print(f"cpu_aperture_s = {cpu_aperture:.1f}")
    print(f"cpu_op_s = {cpu_op:.1f}")
    print(f"cpu_tran_s = {cpu_tran:.1f}")
    print(f"cpu_lane_s = {cpu:.1f}")
    print(f"cpu_s_per_bit = {cpu / bits:.2f}")
    return found
