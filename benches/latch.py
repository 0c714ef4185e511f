#!/usr/bin/env python3
"""Latch offset bench: the logic's offset trim on the five slicers, with the kit's mismatch."""
import os
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from korspec import offcal, pwl, spice, timing  # noqa: E402

UI = 62.5e-12
PERIOD = 2 * UI
EDGE = 20e-12
TMAX = "2p"               # time step limit
CK_START = 0.2e-9
SLICERS = ("ep", "en", "op", "on", "x")
NAMES = {"ep": "slicer E+", "en": "slicer E-", "op": "slicer O+", "on": "slicer O-",
         "x": "slicer X (error path)"}
PHASE = {"ep": "e", "en": "e", "x": "e", "op": "o", "on": "o"}
OTHER = {"e": "o", "o": "e"}
PARK = 100                # full scale of a data slicer, the parked code
DUMMY = 100               # the parked dummy front on summer O
TAP_CODE = 63             # taps 2, 3 and 4 at this code carry the bench's input
WEAK = 0.02               # an output under this at the end of its hold is undecided
FIRM = 0.075              # half the swing: an output over this has resolved
# At slow an output near the trip is still small at the end of its hold (20 mV at four
# codes from the stop); its sign is taken, as the retime latch behind it takes it.
NEAR_STOP = 5             # codes about the stop where a walk's output may be unresolved
LIMIT = {"ep": 100, "en": 100, "op": 100, "on": 100, "x": 200}

# The other phase parked at -PARK decides ones, so its mux selects the +h1 slicer.
PARKED_FOR = {"ep": -PARK, "en": PARK, "op": -PARK, "on": PARK}

OWN = {"ep": ("xpe.xlp.qap", "xpe.xlp.qan"), "en": ("xpe.xlp.qbp", "xpe.xlp.qbn"),
       "op": ("xpo.xlp.qap", "xpo.xlp.qan"), "on": ("xpo.xlp.qbp", "xpo.xlp.qbn"), "x": ("xsp", "xsn")}
FRONT = {"ep": ("xpe.fap", "xpe.fan"), "en": ("xpe.fbp", "xpe.fbn"),
         "op": ("xpo.fap", "xpo.fan"), "on": ("xpo.fbp", "xpo.fbn"),
         "x": ("xsx.ap", "xsx.an")}
MUX = {"ep": ("rep", "ren"), "en": ("rep", "ren"), "op": ("rop", "ron"),
       "on": ("rop", "ron"), "x": ("xrp", "xrn")}
SUMMER = {"e": ("sep", "sen"), "o": ("sop", "son")}
PARTNER = {"ep": "en", "en": "ep", "op": "on", "on": "op"}

READ_BEFORE = 5e-12       # a slicer's own output is read this long before it reopens
READ_MUX = 107e-12        # the retime output after the mux, this long after the sample
READ_FRONT = 3e-12        # the front's output, this long before the closing edge
CHANGE_AFTER = 25e-12     # codes and inputs change this long after a closing edge

# The DAC's sign bases settle within 0.7 ns (an 11 k source), and a parked slicer only
# has to decide. A step of one code is still up to 1.7 mV off at the next sample, and a
# carry kicks the front by up to 4 mV, so a walk leaves that sample out.
SIGN_SETTLE = 1.2e-9
PARK_SETTLE = 0.5e-9
CODE_SETTLE = 0.15e-9
FIRST = 0.45e-9           # the summers settle from the nominal start within 0.1 ns
START = 0.05e-9           # codes leave 0 here

WINDOW = 1                # decisions counted a code (the logic counts 1024)
DROP = 1                  # decisions left out after each code step
CHECK_SAMPLES = 1         # decisions read through each mux against its partner
K_PROBE = 64              # the code whose front output gives the step
PROBE_SAMPLES = 2         # samples read at each probe setting
DELTA_TAP = 4e-3          # tap input step that gives the gains
WALK_BEFORE = 15          # the walk starts this many codes before the predicted stop
WALK_CODES = 36
TURN_MARGIN = 6           # a second walk goes this far past the probe's turned code
# A trip beyond the first ramp is ramped again over the wider one at the same slope, since
# the ramp's rate is part of the history that the latch's memory sees.
RAMP_SAMPLES = (18, 38)   # samples per half, first and wider ramp
RAMP_SLOPE = 0.8e-3       # per UI on the rising half
HELD_TOLERANCE = 2e-3     # the held level may move this much between runs of a sample
SPAN_SHARE = 0.9          # a ramp's samples span at least this share of it
TAIL = 0.15e-9            # the run goes on past its last sample to the hold's end


class BenchError(RuntimeError):
    pass


class BeyondRamp(BenchError):
    """A slicer's decision holds over a whole half of its ramp."""


def ramp_half(samples):
    """Span each side of the held level: the rising half takes 2 SAMPLES - 1 UI."""
    return RAMP_SLOPE * (2 * samples - 1) / 2


RAMP_HALF = ramp_half(RAMP_SAMPLES[0])


def settings():
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCC"]
    missing = [n for n in need if not os.environ.get(n)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file() or path.stat().st_size == 0:
            raise BenchError(f"missing or empty input {path}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vcc = float(os.environ["SIGNOFF_VCC"])
    except ValueError as exc:
        raise BenchError(f"corner setting is not a number: {exc}") from exc
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise BenchError(f"missing run folder {folder}")
    return dict(header=header, netlist=netlist, vdd=vdd, vcc=vcc, folder=folder)


# ---- deck

def code_bits(code):
    """Threshold code as nine pin levels: magnitude bits, then the sign (1 = negative)."""
    magnitude = abs(int(code))
    if magnitude > 255:
        raise BenchError(f"threshold code {code} is out of range")
    return [(magnitude >> i) & 1 for i in range(8)] + [1 if code < 0 else 0]


def pwl_line(name, node, points):
    """A PWL source through (time, volts) points; a last point of None holds to its time."""
    if points[-1][1] is None:
        points = points[:-1] + [(points[-1][0], points[-2][1])] if points[-1][0] > points[-2][0] \
            else points[:-1]
    if len(points) == 1:
        return f"{name} {node} 0 {points[0][1]:.6f}"
    text = " ".join(f"{t:.5e} {v:.6f}" for t, v in points)
    return f"{name} {node} 0 PWL({text})"


def step_points(levels, edge=EDGE):
    """(start, value) changes as PWL points with EDGE-long ramps."""
    points = [(0.0, levels[0][1])]
    for start, value in levels[1:]:
        if value != points[-1][1]:
            points += [(start, points[-1][1]), (start + edge, value)]
    return points


def summer_inputs(sources):
    """The summers' main and tap inputs, each summer's tap input from its own source
    (nodes d2se and d2so)."""
    # CTLE output common mode, through 100 ohm per side (the main pairs are off)
    lines = ["Vin in 0 {vcc-0.3}", "Rinp in inp 100", "Rinn in inn 100"] + list(sources)
    # tap inputs at L2, 50 ohm for each tap's input
    lines.append("Vl2 l2 0 {vcc-1.05}")
    for side in "eo":
        lines += [f"Ed2p{side} d2a{side} l2 d2s{side} 0 0.5",
                  f"Ed2n{side} d2b{side} l2 d2s{side} 0 -0.5",
                  f"Rd2p{side} d2a{side} d2p{side} 16.7", f"Rd2n{side} d2b{side} d2n{side} 16.7"]
    return lines


def summers():
    # Summers muted; taps 2, 3 and 4 at full scale carry the bench's input
    ruler = " ".join("vdd" if (TAP_CODE >> i) & 1 else "0" for i in range(6)) + " 0"
    taps = f"{ruler} {ruler} {ruler}"
    return [f"XSUM{side.upper()} inp inn s{side}p s{side}n d2p{side} d2n{side} d2p{side} "
            f"d2n{side} d2p{side} d2n{side} {taps} vdd vbn vcc vdd 0 summer" for side in "eo"]


def deck(cfg, codes, d2, tstop, probes, wrfile, header=None, start=""):
    """Bias, clock buffer, both summers on transistors and muted, both look-ahead pairs,
    the error slicer with its mux and retime, and the parked dummy, wired as in rx_slice.
    CODES maps each slicer to its (time, code) changes, D2 each phase to its tap input's
    (time, volts) points. The circuit text never depends on the schedule, so every run
    of a sample draws the same mismatch."""
    vdd = cfg["vdd"]
    lines = ["* five slicers through their muxes, summers muted",
             f".include {header or cfg['header']}", f".include {cfg['netlist']}",
             f".include {ROOT / 'cells/levels/spec_pair.spice'}",
             "Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}",
             "Iref vcc iref 100u",
             "XBIAS iref vbn vtt vcc vdd 0 bias"]
    lines += summer_inputs(pwl_line(f"Vd2{side}", f"d2s{side}", d2[side] + [(tstop, None)])
                           for side in "eo")

    # CK8, 20 ps edges, 50 ohm per side, AC-coupled
    cycles = int(tstop / PERIOD) + 2
    clock = pwl.nrz([1, 0] * cycles, UI, EDGE, 0.4, -0.4, start=CK_START, initial=0.0)
    lines.append(pwl.source_line("Vckp", "ck_ep", "0", clock))
    lines.append(pwl.source_line("Vckn", "ck_en", "0",
                                 np.column_stack([clock[:, 0], -clock[:, 1]])))
    lines += ["Rckp ck_ep ck_op 50", "Rckn ck_en ck_on 50",
              "Cckp ck_op ck8p 10p", "Cckn ck_on ck8n 10p",
              "XCK ck8p ck8n cksp cksn vbn vcc 0 clkbuf",
              "* wire est", "Ccksp cksp 0 30f", "Ccksn cksn 0 30f"]

    lines += summers()

    # threshold codes; the dummy stays parked
    schedule = dict(codes, d=[(0.0, DUMMY)])
    for name in SLICERS + ("d",):
        for bit in range(9):
            levels = [(t, vdd * code_bits(code)[bit]) for t, code in schedule[name]]
            pin = f"thr_{name}{bit}"
            lines.append(pwl_line(f"Vc_{pin}", pin, step_points(levels) + [(tstop, None)]))

    def thr(name):
        return " ".join(f"thr_{name}{b}" for b in range(9))

    lines += [f"XPE sep sen cksp cksn rfop rfon {thr('ep')} {thr('en')} "
              f"rep ren rfep rfen vbn vcc vdd 0 spec_pair",
              f"XPO sop son cksn cksp rfep rfen {thr('op')} {thr('on')} "
              f"rop ron rfop rfon vbn vcc vdd 0 spec_pair",
              f"XSX sep sen cksp cksn xsp xsn {thr('x')} vdd vbn vcc vdd 0 slicer",
              "XMX xsp xsn xsp xsn rfop rfon xmp xmn vbn vcc 0 h1mux",
              "XRX xmp xmn cksn cksp xrp xrn vbn vcc 0 cml_latch",
              f"XSD sop son xdp xdn {thr('d')} vbn vcc vdd 0 slicer_front",
              "* next stages: tap delay latches and the error decimator's first latch",
              "XTE rep ren cksp cksn tep ten vbn vcc 0 cml_latch itail=0.8m",
              "XTO rop ron cksn cksp top ton vbn vcc 0 cml_latch itail=0.8m",
              "XEF xrp xrn cksn cksp efp efn vbn vcc 0 cml_latch itail=0.4m",
              "* wire est, as in rx_slice", "Csep sep 0 10f", "Csen sen 0 10f",
              "Csop sop 0 10f", "Cson son 0 10f", "Cvbn vbn 0 30f",
              "Crep rep 0 10f", "Cren ren 0 10f", "Crop rop 0 10f",
              "Cron ron 0 10f", "Cxrp xrp 0 10f", "Cxrn xrn 0 10f"]

    lines.append(".options method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 maxord=2 "
                 "rshunt=1e9 gminfactor=100")
    if start:
        lines.append(start)
    lines.append(".control")
    if probes:
        # KLU from the held start: 3 times faster than the sparse solver here
        lines += ["save " + " ".join(probes), "set wr_singlescale", "set wr_vecnames",
                  "option numdgt=7", "option klu", f"tran 1p {tstop:.4e} 0 {TMAX}",
                  "wrdata " + wrfile + " " + " ".join(probes)]
    else:
        lines += ["op", "print all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def probe_list():
    nodes = ["cksp", "cksn", "sep", "sen", "sop", "son"]
    for pairs in (OWN, FRONT, MUX):
        for p, n in pairs.values():
            nodes += [p, n]
    return [f"v({n})" for n in dict.fromkeys(nodes)]


def nominal_header(cfg):
    """The corner's header with nominal devices, for the first guess of the operating point."""
    text = cfg["header"].read_text()
    path = cfg["folder"] / "nominal_header.spice"
    path.write_text(text.replace("_mismatch ", " ").replace("_mismatch\n", "\n"))
    return path


def start_state(cfg):
    """Node voltages of the nominal circuit at code 0 as .ic lines. The mismatch
    circuit's own operating point needs true gmin stepping (about 30 CPU s), and the
    nominal one fails at some codes; held at these, the mismatch circuit solves at once,
    and the transient lets go. Every run starts at code 0."""
    schedule = {name: [(0.0, 0)] for name in SLICERS}
    held = {p: [(0.0, 0.0)] for p in "eo"}
    text = deck(cfg, schedule, held, 1e-9, None, None, header=nominal_header(cfg))
    out = spice.run(text, cfg["folder"], "start.sp", timeout=600)
    values = []
    for line in out.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=" and "#" not in parts[0] and "(" not in parts[0]:
            try:
                values.append((parts[0], float(parts[2])))
            except ValueError:
                continue
    if len(values) < 100:
        raise BenchError(f"the nominal operating point gave only {len(values)} node voltages")
    return ".ic " + " ".join(f"v({n})={v:.6g}" for n, v in values)


# ---- schedule

def sample_time(phase, m):
    """Nominal sampling instant m of a phase: E on the falling CK8p, O on the rising."""
    return CK_START + (UI if phase == "e" else PERIOD) + m * PERIOD


def first_after(phase, t):
    """Index of the first sample of PHASE at or after time T."""
    offset = UI if phase == "e" else PERIOD
    return int(np.ceil((t - CK_START - offset) / PERIOD - 1e-9))


@dataclass
class Count:
    """Decisions of one slicer at one code, on the given samples of its phase."""
    name: str
    code: int
    samples: list
    path: str             # "own" at the latch, "check" through the mux too


@dataclass
class Plan:
    codes: dict
    d2: dict
    counts: list = field(default_factory=list)
    reads: dict = field(default_factory=dict)     # label: {phase: samples}
    end: float = 0.0

    def set_codes(self, t, changes):
        for name, code in changes.items():
            self.codes[name].append((t, int(code)))

    def set_input(self, phase, t, volts):
        last = self.d2[phase][-1][1]
        self.d2[phase] += [(t, last), (t + EDGE, volts)]

    def code_at(self, name, t):
        code = self.codes[name][0][1]
        for when, value in self.codes[name]:
            if when <= t:
                code = value
        return code


def settle_for(plan, t, changes, watched):
    """Time a code change at T needs: a sign change of a WATCHED slicer, whose threshold
    must be exact, takes the sign bases' settling; of any other slicer (parked), only
    until it decides; a step of the magnitude bits, CODE_SETTLE."""
    settle = CODE_SETTLE
    for name, code in changes.items():
        before = plan.code_at(name, t)
        if (before < 0) != (code < 0):
            settle = max(settle, SIGN_SETTLE if name in watched else PARK_SETTLE)
    return settle


def probe_plan():
    """Every code at 0 on the held input, then the tap input stepped, then every code at
    K_PROBE: the front outputs there give each slicer's stop before it is walked."""
    plan = Plan(codes={n: [(0.0, 0)] for n in SLICERS}, d2={p: [(0.0, 0.0)] for p in "eo"})
    t = FIRST
    for label, settle in (("zero", 0.0), ("delta", CODE_SETTLE), ("probe", CODE_SETTLE)):
        first = {p: first_after(p, t + settle) for p in "eo"}
        plan.reads[label] = {p: list(range(first[p], first[p] + PROBE_SAMPLES)) for p in "eo"}
        t = max(sample_time(p, first[p] + PROBE_SAMPLES - 1) for p in "eo") + CHANGE_AFTER
        if label == "zero":
            for p in "eo":
                plan.set_input(p, t, DELTA_TAP)
        elif label == "delta":
            for p in "eo":
                plan.set_input(p, t, 0.0)
            plan.set_codes(t, {n: K_PROBE for n in SLICERS})
    plan.end = t + TAIL
    return plan


def parking(phase, park):
    """The data slicers of the phase other than PHASE at PARK."""
    return {n: park for n in SLICERS if PHASE[n] == OTHER[phase] and n != "x"}


def walk(plan, t, names, starts, direction, length):
    """From time T: each of NAMES at its start code and then stepped by one in its
    direction, LENGTH codes, WINDOW decisions counted at each after DROP left out.
    Returns the time after the last count."""
    settle = max(settle_for(plan, 0.0, {n: starts[n] for n in names}, names), FIRST)
    m = {p: first_after(p, t + settle) for p in "eo"}
    for step in range(length):
        if step:
            t = max(sample_time(p, m[p] - 1) for p in "eo") + CHANGE_AFTER
            plan.set_codes(t, {n: starts[n] + step * direction[n] for n in names})
            m = {p: first_after(p, t) + DROP for p in "eo"}
        for n in names:
            p = PHASE[n]
            plan.counts.append(Count(n, starts[n] + step * direction[n],
                                     list(range(m[p], m[p] + WINDOW)), "own"))
        m = {p: m[p] + WINDOW for p in "eo"}
    return max(sample_time(p, m[p] - 1) for p in "eo") + CHANGE_AFTER


def check(plan, t, name, park):
    """From time T: the other phase parked at PARK, and the +h1 slicer of NAME's phase at
    full scale deciding ones, the -h1 slicer zeros. CHECK_SAMPLES decisions are read
    through the mux there, which must pass NAME's; with the other check of the phase,
    the mux's output turns with its select alone."""
    phase = PHASE[name]
    plus, minus = ("ep", "en") if phase == "e" else ("op", "on")
    changes = parking(phase, park)
    changes.update({plus: -PARK, minus: PARK})
    settle = settle_for(plan, t, changes, [])
    plan.set_codes(t, changes)
    m = first_after(phase, t + settle)
    plan.counts.append(Count(name, changes[name], list(range(m, m + CHECK_SAMPLES)), "check"))
    return sample_time(phase, m + CHECK_SAMPLES - 1) + CHANGE_AFTER


def trim_plan(starts, direction, length=WALK_CODES, checks=True):
    """All five walks together, each slicer's decisions counted at its own output, where
    the retime latch behind its mux takes them. Then the muxes with the other phase
    parked: at -PARK it decides ones and its mux passes the +h1 slicer, at +PARK the
    -h1 slicer, each read against its partner at the other full scale (a second walk
    leaves them out). Returns the plan and the time after the last read."""
    plan = Plan(codes={n: [(0.0, 0)] for n in SLICERS}, d2={p: [(0.0, 0.0)] for p in "eo"})
    plan.set_codes(START, starts)
    t = walk(plan, START, list(SLICERS), starts, direction, length)
    for name in ("ep", "en", "op", "on") if checks else ():
        t = check(plan, t, name, PARKED_FOR[name])
    return plan, t


def ramp_plan(stops, gain, samples=RAMP_SAMPLES[0]):
    """Every slicer at its stop code, then each summer's output ramped from its span
    under its held level to its span over it and back, SAMPLES samples per half."""
    plan = Plan(codes={n: [(0.0, 0)] for n in SLICERS}, d2={p: [(0.0, 0.0)] for p in "eo"})
    settle = max(settle_for(plan, 0.0, stops, SLICERS), FIRST)
    plan.set_codes(START, stops)
    first = {p: first_after(p, START + settle) for p in "eo"}
    plan.reads["held"] = {p: [first[p], first[p] + 1] for p in "eo"}
    for p in "eo":
        low, high = -ramp_half(samples) / gain[p], ramp_half(samples) / gain[p]
        m = first[p] + 3
        a = sample_time(p, m) - UI
        b = sample_time(p, m + samples - 1)
        c = sample_time(p, m + 2 * samples - 1)
        jump = sample_time(p, m - 2) + CHANGE_AFTER
        plan.d2[p] += [(jump, 0.0), (jump + EDGE, low), (a, low), (b, high), (c, low)]
        plan.reads[f"ramp_{p}"] = {p: list(range(m, m + 2 * samples))}
    plan.end = max(sample_time(p, first[p] + 3 + 2 * samples - 1) for p in "eo") + TAIL
    return plan


# ---- reading

def read(w, p, n, times):
    t = w["time"]
    if len(times) and (np.min(times) < t[0] or np.max(times) > t[-1]):
        raise BenchError("a read falls outside the simulated time")
    return np.interp(times, t, w[f"v({p})"] - w[f"v({n})"])


def instants_at(w, phase, slots):
    """Measured sampling instants of the given sample indices."""
    t = w["time"]
    found = timing.crossings(t, w["v(cksp)"] - w["v(cksn)"], 0.0, rising=(phase == "o"))
    out = []
    for m in slots:
        nominal = sample_time(phase, m)
        near = found[np.abs(found - nominal) < UI / 2]
        if near.size != 1:
            raise BenchError(f"no clock edge near {nominal * 1e9:.4f} ns")
        out.append(float(near[0]))
    return np.array(out)


def reopening(t, clock, phase, instants):
    """Measured end of each sample's hold: the first clock edge of the other sense
    after its closing edge, where the latch opens again and the next stage has taken
    its decision."""
    found = timing.crossings(t, clock, 0.0, rising=(phase == "e"))
    out = []
    for closing in instants:
        later = found[(found > closing + UI / 2) & (found < closing + 3 * UI / 2)]
        if later.size != 1:
            raise BenchError(f"no reopening edge after the sample at {closing * 1e9:.4f} ns")
        out.append(float(later[0]))
    return np.array(out)


def at_hold_end(w, phase, pair, instants):
    """Each sample's own output at the end of its hold."""
    ends = reopening(w["time"], w["v(cksp)"] - w["v(cksn)"], phase, instants)
    return read(w, *pair, ends - READ_BEFORE)


def decisions(values, what, weak_ok=False):
    """Signs of differential outputs as 0 or 1; an output under WEAK is no decision,
    unless WEAK_OK, when its sign counts."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.isfinite(values).all():
        raise BenchError(f"{what}: output missing or not a number")
    weak = np.flatnonzero(np.abs(values) < WEAK)
    if weak.size and not weak_ok:
        raise BenchError(f"{what}: output under {WEAK * 1e3:.0f} mV at sample {int(weak[0])} "
                         f"({values[weak[0]] * 1e3:.1f} mV)")
    return (values > 0).astype(int)


def ramp_trip(inputs, values, what):
    """Trip points of one half of a ramp from the outputs at the end of each hold: the
    midpoints between the samples where the decision turns. It turns once, or three
    times where its neighbours on the summer turn near its trip and kick it back (slow
    sample 2: X turned back and forth while E+ and E- turned). An output under WEAK is a
    latch still resolving, for the same reasons, and is left out; more than a quarter of
    them is a dead latch."""
    inputs = np.asarray(inputs, dtype=float)
    values = np.asarray(values, dtype=float)
    if inputs.size != values.size or inputs.size < 4 or \
            not (np.isfinite(inputs).all() and np.isfinite(values).all()):
        raise BenchError(f"{what}: inputs and outputs are garbled")
    weak = np.abs(values) < WEAK
    if weak.sum() > inputs.size // 4:
        raise BenchError(f"{what}: {int(weak.sum())} of {inputs.size} outputs under "
                         f"{WEAK * 1e3:.0f} mV")
    kept = np.flatnonzero(~weak)
    x, bits = inputs[kept], (values[kept] > 0).astype(int)
    turns = np.flatnonzero(np.diff(bits))
    if turns.size == 0:
        raise BeyondRamp(f"{what}: the decision holds over the ramp (input "
                         f"{inputs.min() * 1e3:.1f} to {inputs.max() * 1e3:.1f} mV)")
    if turns.size not in (1, 3):
        raise BenchError(f"{what}: the decision turns {turns.size} times over the ramp "
                         f"(input {inputs.min() * 1e3:.1f} to {inputs.max() * 1e3:.1f} mV)")
    rising = inputs[-1] > inputs[0]
    if (bits[-1] == 1) != rising:
        raise BenchError(f"{what}: the decision turns against the ramp")
    return tuple(float((x[i] + x[i + 1]) / 2) for i in turns)


def check_span(inputs, half, what):
    """The ramp's samples at the summer must span most of +-HALF."""
    span = float(np.max(inputs) - np.min(inputs))
    if span < SPAN_SHARE * 2 * half:
        raise BenchError(f"{what}: the summer output spans {span * 1e3:.1f} mV, short of "
                         f"{SPAN_SHARE * 2 * half * 1e3:.0f} mV")


def mean_level(w, phase, samples):
    return float(np.mean(read(w, *SUMMER[phase], instants_at(w, phase, samples))))


def check_held(levels, what):
    """Every reading of a sample's held input must agree: another draw moves it by 10 mV
    or more, while the codes and the start's settling move it by about 1 mV."""
    for phase in "eo":
        values = [lv[phase] for lv in levels if phase in lv]
        if not values or not np.isfinite(values).all() or \
                max(values) - min(values) > HELD_TOLERANCE:
            shown = ", ".join(f"{v * 1e3:.2f}" for v in values)
            raise BenchError(f"{what}: the held level of summer {phase.upper()} moved "
                             f"({shown} mV)")


# ---- the rule

def predicted_stop(front_zero, front_probe, ones_zero):
    """Code at which a slicer's front output on the held input crosses zero, from its
    value at code 0 and at K_PROBE (the DAC is linear), on the side of code 0 that the
    rule walks to; a crossing on the other side puts it at code 0."""
    direction = 1 if ones_zero > WINDOW / 2 else -1
    per_code = (front_probe - front_zero) / K_PROBE
    if not per_code < 0:
        raise BenchError(f"the front output does not fall with the code "
                         f"({front_zero * 1e3:.2f} mV at 0, {front_probe * 1e3:.2f} at "
                         f"{K_PROBE})")
    stop = -front_zero / per_code
    if stop * direction < 0:
        stop = 0.0
    return stop, direction


def walk_start(stop, direction, limit, before=WALK_BEFORE):
    """First code of the walk: BEFORE codes short of the predicted stop, and past code 0,
    whose count the probe run gives."""
    start = direction * max(1, int(round(abs(stop))) - before)
    last = start + direction * (WALK_CODES - 1)
    if abs(last) > limit:
        start = direction * max(1, limit - WALK_CODES + 1)
    return start


class OutsideWalk(BenchError):
    """The rule's stop lies outside the walk; START and LENGTH give the walk to try."""

    def __init__(self, text, start, length):
        super().__init__(text)
        self.start, self.length = start, length


def run_rule(ones_zero, walked, limit, what, turned=None):
    """The logic's rule from code 0 on the counts: code 0's from the probe run, the walk's
    from the walk run. Codes between 0 and the walk's first decide as code 0, which the
    walk's first code must confirm; the rule must stop inside the walk. TURNED is a code
    beyond the walk at which the probe run saw the decision turn, which bounds a second
    walk."""
    codes = sorted(walked, key=abs)
    direction = 1 if ones_zero > WINDOW / 2 else -1
    first, last = codes[0], codes[-1]
    if any(np.sign(c) != direction for c in codes) or \
            codes != list(range(first, last + direction, direction)):
        raise BenchError(f"{what}: the walk's codes {codes} do not run from code 0's side "
                         f"in the rule's direction")
    if abs(first) > 1 and (walked[first] > WINDOW / 2) != (ones_zero > WINDOW / 2):
        raise OutsideWalk(f"{what}: the walk's first code {first} already decides against "
                          f"code 0", direction, abs(first) + 1)
    ones = {0: ones_zero}
    for code in range(direction, first, direction):
        ones[code] = ones_zero
    ones.update(walked)
    try:
        code, failed = offcal.trim(ones, WINDOW, limit)
    except offcal.TrimError as exc:
        if abs(last) >= limit:
            raise BenchError(f"{what}: the trim fails, no crossing up to code {last}")
        start = last - direction * 4
        length = min(WALK_CODES, limit - abs(start) + 1)
        if turned is not None and turned * direction > last * direction:
            length = min(length, abs(turned) + TURN_MARGIN - abs(start) + 1)
        raise OutsideWalk(f"{what}: the rule did not stop within the walk, codes {first} "
                          f"to {last} ({exc})", start, length)
    if failed:
        raise BenchError(f"{what}: the trim fails, no crossing up to code {limit}")
    return code


def residual(level, up, down):
    """Worst distance of the trips from the held level at which the rule stopped."""
    return max(abs(t - level) for t in tuple(up) + tuple(down))


def farthest(level, trips):
    """The trip farthest from the level."""
    return max(trips, key=lambda t: abs(t - level))


# ---- runs

def simulate(cfg, plan, tag, start):
    probes = probe_list()
    text = deck(cfg, plan.codes, plan.d2, plan.end, probes, f"{tag}.txt", start=start)
    spice.run(text, cfg["folder"], f"{tag}.sp", timeout=1800)
    return spice.read_wrdata(cfg["folder"] / f"{tag}.txt", probes)


def probe_run(cfg, start):
    """Returns the held levels, the summers' gains from the tap input, and per slicer
    its count at code 0, its front's gain and its front output at codes 0 and K_PROBE."""
    plan = probe_plan()
    w = simulate(cfg, plan, "probe", start)
    level, gain, found = {}, {}, {}
    inputs = {}
    for label in ("zero", "delta", "probe"):
        inputs[label] = {p: mean_level(w, p, plan.reads[label][p]) for p in "eo"}
    for p in "eo":
        level[p] = inputs["zero"][p]
        gain[p] = (inputs["delta"][p] - level[p]) / DELTA_TAP
        if not abs(gain[p]) > 0.5:
            raise BenchError(f"summer {p.upper()} does not follow its tap input "
                             f"(gain {gain[p]:.3f})")
    for name in SLICERS:
        p = PHASE[name]
        front = {}
        for label in ("zero", "delta", "probe"):
            times = instants_at(w, p, plan.reads[label][p])
            front[label] = float(np.mean(read(w, *FRONT[name], times - READ_FRONT)))
        times = instants_at(w, p, plan.reads["zero"][p][-WINDOW:])
        ones = int(decisions(at_hold_end(w, p, OWN[name], times), f"code 0, {NAMES[name]}",
                             weak_ok=True).sum())
        times = instants_at(w, p, plan.reads["probe"][p][-WINDOW:])
        turned = int(decisions(at_hold_end(w, p, OWN[name], times), f"code {K_PROBE}, "
                               f"{NAMES[name]}", weak_ok=True).sum()) != ones
        front_gain = (front["delta"] - front["zero"]) / (inputs["delta"][p] - level[p])
        if not front_gain > 0.05:
            raise BenchError(f"{NAMES[name]}: its front does not follow the input "
                             f"(gain {front_gain:.3f})")
        found[name] = dict(ones=ones, turned=K_PROBE if turned else None,
                           front_gain=front_gain, front_zero=front["zero"],
                           front_probe=front["probe"],
                           step=-(front["probe"] - front["zero"]) / K_PROBE / front_gain)
    return level, gain, found, inputs


def walk_run(cfg, starts, direction, start, length=WALK_CODES, tag="walk"):
    plan, t = trim_plan(starts, direction, length, checks=(tag == "walk"))
    plan.end = t + TAIL
    return plan, simulate(cfg, plan, tag, start)


def ramp_run(cfg, stops, gain, start, samples=RAMP_SAMPLES[0], tag="ramp"):
    plan = ramp_plan(stops, gain, samples)
    return plan, simulate(cfg, plan, tag, start)


def read_walks(w, plan):
    """Counts of ones a code, the held level of each slicer's walk, and the codes at which
    a slicer's own output was still under WEAK at the end of its hold; a decision is
    counted by its sign, which the retime latch behind it regenerates. X's resolved
    decisions through its mux, and each checked slicer's, must be its own; at a check
    the two slicers of the phase decide apart."""
    counts = {n: {} for n in SLICERS}
    levels = {n: [] for n in SLICERS}
    weak = {n: [] for n in SLICERS}
    for c in plan.counts:
        p = PHASE[c.name]
        times = instants_at(w, p, c.samples)
        values = at_hold_end(w, p, OWN[c.name], times)
        if c.path == "check":
            own = decisions(values, f"check, {NAMES[c.name]}")
            through = decisions(read(w, *MUX[c.name], times + READ_MUX),
                                f"check through the mux, {NAMES[c.name]}")
            partner = list(decisions(at_hold_end(w, p, OWN[PARTNER[c.name]], times),
                                     f"check, {NAMES[PARTNER[c.name]]}"))
            expected = int(c.code < 0)
            if list(through) != list(own) or list(through) != [expected] * CHECK_SAMPLES \
                    or partner != [1 - expected] * CHECK_SAMPLES:
                raise BenchError(f"with the other phase parked the mux does not pass "
                                 f"{NAMES[c.name]} at full scale against its partner "
                                 f"({list(own)} -> {list(through)}, partner {partner})")
            continue
        own = decisions(values, f"walk, {NAMES[c.name]}", weak_ok=True)
        if (np.abs(values) < WEAK).any():
            weak[c.name].append(c.code)
        if c.name == "x":
            decided = np.abs(values) >= FIRM
            through = decisions(read(w, *MUX[c.name], times + READ_MUX),
                                f"walk through the mux, {NAMES[c.name]}")
            if list(through[decided]) != list(own[decided]):
                raise BenchError(f"the mux does not pass {NAMES[c.name]}'s decisions "
                                 f"({list(own)} -> {list(through)})")
            # the logic counts X's decisions as its retime latch resolves them
            own = through
        if len(own) != WINDOW:
            raise BenchError(f"{NAMES[c.name]}: {len(own)} decisions at code {c.code}")
        counts[c.name][c.code] = int(own.sum())
        levels[c.name] += list(read(w, *SUMMER[p], times))
    for name in SLICERS:
        if not counts[name]:
            raise BenchError(f"{NAMES[name]}: no decisions counted")
    return counts, {n: float(np.mean(v)) for n, v in levels.items()}, weak


def check_weak(codes, stop, what):
    """A latch regenerates slowly only where its trip meets the held input, near the stop;
    unresolved outputs anywhere else, or at more than half of those codes, are a dead or
    slow latch."""
    far = [c for c in codes if abs(c - stop) > NEAR_STOP]
    if far or len(codes) > NEAR_STOP:
        raise BenchError(f"{what}: output under {WEAK * 1e3:.0f} mV at the end of its hold "
                         f"at codes {codes}, away from the stop at {stop}")


def read_ramps(w, plan, samples=RAMP_SAMPLES[0], names=SLICERS):
    """Each slicer's trip on the rising and on the falling half of its phase's ramp, or
    the BeyondRamp that a half held over."""
    trips = {}
    for p in "eo":
        times = instants_at(w, p, plan.reads[f"ramp_{p}"][p])
        if len(times) != 2 * samples:
            raise BenchError(f"ramp of summer {p.upper()}: {len(times)} samples, not "
                             f"{2 * samples}")
        inputs = read(w, *SUMMER[p], times)
        check_span(inputs, ramp_half(samples), f"ramp of summer {p.upper()}")
        for name in names:
            if PHASE[name] != p:
                continue
            outputs = at_hold_end(w, p, OWN[name], times)
            what = f"ramp of {ramp_half(samples) * 1e3:.0f} mV, {NAMES[name]}"
            try:
                up = ramp_trip(inputs[:samples], outputs[:samples], what + ", rising")
                down = ramp_trip(inputs[samples:], outputs[samples:], what + ", falling")
            except BeyondRamp as exc:
                trips[name] = exc
                continue
            trips[name] = (up, down)
    return trips


def ramp_trips(ramp, spans=RAMP_SAMPLES):
    """Each slicer's trips from the first ramp over which both lie. RAMP(samples, names)
    runs a ramp of SAMPLES per half and reads those slicers. Only the slicers beyond a
    ramp are read on the next; beyond the last, the bench stops."""
    trips, left = {}, list(SLICERS)
    for samples in spans:
        if samples != spans[0]:
            print(f"{', '.join(NAMES[n] for n in left)}: ramped again over "
                  f"{ramp_half(samples) * 1e3:.0f} mV")
        found = ramp(samples, left)
        if any(n not in found for n in left):
            raise BenchError(f"the ramp of {samples} samples per half read "
                             f"{sorted(found)}, not {left}")
        beyond = [found[n] for n in left if isinstance(found[n], BeyondRamp)]
        trips.update({n: found[n] for n in left if not isinstance(found[n], BeyondRamp)})
        left = [n for n in left if n not in trips]
        if not left:
            return trips
        for exc in beyond:
            print(exc)
    raise beyond[0]


def main():
    started = time.process_time()
    cfg = settings()

    start = start_state(cfg)
    level, gain, probe, inputs = probe_run(cfg, start)
    print(f"held_e_mv = {level['e'] * 1e3:.3f}")
    print(f"held_o_mv = {level['o'] * 1e3:.3f}")
    starts, direction, predicted = {}, {}, {}
    for name in SLICERS:
        stop, direction[name] = predicted_stop(probe[name]["front_zero"],
                                               probe[name]["front_probe"], probe[name]["ones"])
        predicted[name] = stop
        starts[name] = walk_start(stop, direction[name], LIMIT[name])

    plan, w = walk_run(cfg, starts, direction, start)
    counts, walk_level, weak = read_walks(w, plan)
    stops, moved = {}, {}
    for name in SLICERS:
        try:
            stops[name] = run_rule(probe[name]["ones"], counts[name], LIMIT[name], NAMES[name],
                                   probe[name]["turned"])
        except OutsideWalk as exc:
            print(f"{exc}; walked again from code {exc.start}")
            moved[name] = exc
    # a stop outside the walk walks those slicers again, once, over where it must lie
    if moved:
        again = dict(starts, **{n: exc.start for n, exc in moved.items()})
        length = max(exc.length for exc in moved.values())
        plan, w = walk_run(cfg, again, direction, start, length, "walk_again")
        counts_again, level_again, weak_again = read_walks(w, plan)
        for name in moved:
            starts[name], weak[name] = again[name], weak_again[name]
            stops[name] = run_rule(probe[name]["ones"], counts_again[name], LIMIT[name],
                                   NAMES[name])
            walk_level[name] = level_again[name]
    for name in SLICERS:
        check_weak(weak[name], stops[name], NAMES[name])
        print(f"{NAMES[name]}: {probe[name]['ones']} ones at code 0, stop predicted at "
              f"{predicted[name]:.1f}, walked from {starts[name]}, the rule stopped at "
              f"{stops[name]}")

    ramp_levels = []

    def ramp(samples, names):
        tag = "ramp" if samples == RAMP_SAMPLES[0] else f"ramp_{samples}"
        plan, w = ramp_run(cfg, stops, gain, start, samples, tag)
        ramp_levels.append({p: mean_level(w, p, plan.reads["held"][p]) for p in "eo"})
        return read_ramps(w, plan, samples, names)

    trips = ramp_trips(ramp)
    check_held([inputs["zero"]] + ramp_levels + [{PHASE[n]: v} for n, v in walk_level.items()],
               "probe, walk and ramp runs")

    worst_residual, worst_raw = 0.0, 0.0
    for name in SLICERS:
        lvl = walk_level[name]
        res = residual(lvl, *trips[name])
        up, down = (farthest(lvl, t) for t in trips[name])
        raw = (up + down) / 2 - probe[name]["step"] * stops[name]
        worst_residual = max(worst_residual, res)
        worst_raw = max(worst_raw, abs(raw))
        print(f"code_{name} = {stops[name]}")
        print(f"step_mv_{name} = {probe[name]['step'] * 1e3:.3f}")
        print(f"up_mv_{name} = {(up - lvl) * 1e3:.3f}")
        print(f"down_mv_{name} = {(down - lvl) * 1e3:.3f}")
        print(f"residual_mv_{name} = {res * 1e3:.3f}")
        print(f"raw_mv_{name} = {raw * 1e3:.3f}")
    print(f"residual_mv = {worst_residual * 1e3:.3f}")
    print(f"raw_mv = {worst_raw * 1e3:.3f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + time.process_time() - started
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, offcal.TrimError, spice.SpiceError, ValueError) as exc:
        print(f"latch: {exc}", file=sys.stderr)
        sys.exit(1)
