#!/usr/bin/env python3
"""Latch offset bench: the five slicers through their muxes, with the kit's mismatch.

Run by signoff as a command bench, once a sample (SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_VCC set), or by hand with the same variables.
"""
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from korspec import offcal, pwl, spice  # noqa: E402

UI = 62.5e-12
PERIOD = 2 * UI
EDGE = 20e-12
CK_START = 0.2e-9
SLICERS = ("ep", "en", "op", "on", "x")
NAMES = {"ep": "slicer E+", "en": "slicer E-", "op": "slicer O+", "on": "slicer O-", "x": "slicer X (error path)"}
PHASE = {"ep": "e", "en": "e", "x": "e", "op": "o", "on": "o"}
PARK = 100                # full scale of a data slicer, the parked code
DUMMY = 100               # the parked dummy front on summer O
TAP_CODE = 63             # taps 2, 3 and 4 at this code carry the bench's input
THR_LSB = 2e-3            # nominal threshold step at the slicer input
WEAK = 0.02               # an output under this at the end of its hold is undecided


class BenchError(RuntimeError):
    pass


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
    # Summers muted; taps 2, 3 and 4 at full scale carry the bench's input. Two taps
    # steer only 100 mV hot with low-sheet rppd, short of the wide ramp.
    ruler = " ".join("vdd" if (TAP_CODE >> i) & 1 else "0" for i in range(6)) + " 0"
    taps = f"{ruler} {ruler} {ruler}"
    return [f"XSUM{side.upper()} inp inn s{side}p s{side}n d2p{side} d2n{side} d2p{side} "
            f"d2n{side} d2p{side} d2n{side} {taps} vdd vbn vcc vdd 0 summer" for side in "eo"]


def deck(cfg, codes, d2, tstop, probes, wrfile, header=None, start=""):
    """Bias, clock buffer, both summers muted, both look-ahead pairs, the error slicer
    with its mux and retime, and the parked dummy, wired as in rx_slice. CODES maps each
    slicer to its (time, code) changes, D2 the tap input as (time, volts) points, one
    list for both summers or a dict of one per phase.
    The circuit text never depends on the schedule, so every run of a sample draws the
    same mismatch."""
    vdd = cfg["vdd"]
    lines = ["* five slicers through their muxes, summers muted",
             f".include {header or cfg['header']}", f".include {cfg['netlist']}",
             f".include {ROOT / 'cells/levels/spec_pair.spice'}",
             "Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}",
             "Iref vcc iref 100u",
             "XBIAS iref vbn vtt vcc vdd 0 bias"]

    if not isinstance(d2, dict):
        d2 = {"e": d2, "o": d2}
    lines += summer_inputs(pwl_line(f"Vd2{side}", f"d2s{side}", d2[side]) for side in "eo")

    # CK8, 20 ps edges, 50 ohm a side, AC-coupled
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
                  "option numdgt=7", "option klu", f"tran 1p {tstop:.4e} 0 2p",
                  "wrdata " + wrfile + " " + " ".join(probes)]
    else:
        lines += ["op", "print all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


TRANSFER_SPAN = 0.4       # the tap input swept over +-this (volts), past full steering
TRANSFER_HOLD = 1e-9
TRANSFER_RAMP = 4e-9


def transfer_deck(cfg, header):
    """The bias and both summers alone, nominal devices, the tap input ramped slowly
    up across its span and down again. Ramps, not a DC sweep: away from typ every
    point of a DC sweep restarts from gmin stepping. The slicers' bases load the
    summers by microamps and are left out."""
    top = TRANSFER_HOLD + TRANSFER_RAMP
    wave = (f"PWL(0 {-TRANSFER_SPAN} {TRANSFER_HOLD:.3e} {-TRANSFER_SPAN} "
            f"{top:.3e} {TRANSFER_SPAN} {top + TRANSFER_RAMP:.3e} {-TRANSFER_SPAN})")
    lines = ["* summers' output against the tap input",
             f".include {header}", f".include {cfg['netlist']}",
             "Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}", "Iref vcc iref 100u",
             "XBIAS iref vbn vtt vcc vdd 0 bias"]
    lines += summer_inputs(f"Vd2{side} d2s{side} 0 {wave}" for side in "eo") + summers()
    lines += [".options method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 maxord=2 rshunt=1e9",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"tran 10p {top + TRANSFER_RAMP:.3e} 0 10p",
              "wrdata transfer.txt v(d2se) v(sep) v(sen) v(sop) v(son)", ".endc", ".end", ""]
    return "\n".join(lines)


START = 0.3e-9            # every run starts at code 0, where the start state was made
SETTLE = 1.2e-9           # a new code settles within this (a new sign within 1 ns)
FIRST = 0.6e-9            # no sample before this is used
HOLD_SAMPLES = 4          # samples of the held input before a ramp
READ_BEFORE = 5e-12       # a slicer's own output is read this long before it reopens
READ_MUX = 107e-12        # the retime output after the mux, this long after the sample
WIDE_MV = 100.0           # the raw ramp spans this much each side of zero
FINE_MV = 16.0            # and the fine ramp this much about the held input
WIDE_SAMPLES = 24         # samples each way
FINE_SAMPLES = 20
CHECK_CODES = 8           # the mux check puts the slicer this many codes each side
HELD_TOLERANCE = 2e-3     # the held level may move this much between runs of a sample
OWN_STEP_CODES = 10       # a slicer's own step is read from this many codes up
REACH = 1.2               # the summers' transfer must reach this times the wide ramp
SPAN_SHARE = 0.9          # and a ramp's samples span at least this share of it
OWN = {"ep": ("xpe.ap", "xpe.an"), "en": ("xpe.bp", "xpe.bn"), "op": ("xpo.ap", "xpo.an"),
       "on": ("xpo.bp", "xpo.bn"), "x": ("xsp", "xsn")}
MUX = {"e": ("rep", "ren"), "o": ("rop", "ron"), "x": ("xrp", "xrn")}
SUMMER = {"e": ("sep", "sen"), "o": ("sop", "son")}
LIMIT = {"ep": 100, "en": 100, "op": 100, "on": 100, "x": 200}


def sample_time(phase, m):
    """Nominal sampling instant m of a phase: E on the falling CK8p, O on the rising."""
    return CK_START + (UI if phase == "e" else PERIOD) + m * PERIOD


def nominal_header(cfg):
    """The corner's header with nominal devices, for the first guess of the operating point."""
    text = cfg["header"].read_text()
    path = cfg["folder"] / "nominal_header.spice"
    path.write_text(text.replace("_mismatch ", " ").replace("_mismatch\n", "\n"))
    return path


def start_state(cfg):
    """Node voltages of the nominal circuit at code 0 as .ic lines. The mismatch
    circuit's own operating point fails in gmin and source stepping, with or without
    these as .nodeset; held at them, it solves at once, and the transient lets go."""
    codes = {name: [(0.0, 0)] for name in SLICERS}
    text = deck(cfg, codes, [(0.0, 0.0)], 1e-9, None, None, header=nominal_header(cfg))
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


def edges(t, v, rising):
    s = np.sign(v)
    idx = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0)) if rising else \
        np.flatnonzero((s[:-1] > 0) & (s[1:] <= 0))
    return t[idx] - v[idx] * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def read(w, p, n, times):
    t = w["time"]
    return np.interp(times, t, w[f"v({p})"] - w[f"v({n})"])


def decisions(values, what):
    """Signs of differential outputs as 0 or 1; an output under WEAK is no decision."""
    values = np.asarray(values, dtype=float)
    if not np.isfinite(values).all():
        raise BenchError(f"{what}: output is not a number")
    weak = np.flatnonzero(np.abs(values) < WEAK)
    if weak.size:
        raise BenchError(f"{what}: output under {WEAK * 1e3:.0f} mV at sample {int(weak[0])} "
                         f"({values[weak[0]] * 1e3:.1f} mV)")
    return (values > 0).astype(int)


def ramp_trip(inputs, values, what):
    """Trip point of one half of a ramp from the outputs at the end of each hold, with
    the two decided inputs that bracket it and the inputs whose outputs are under WEAK
    there. Those are latches still resolving, and are left out of the trip."""
    inputs = np.asarray(inputs, dtype=float)
    values = np.asarray(values, dtype=float)
    if inputs.size != values.size or not (np.isfinite(inputs).all() and np.isfinite(values).all()):
        raise BenchError(f"{what}: inputs and outputs are garbled")
    weak = np.abs(values) < WEAK
    kept = np.flatnonzero(~weak)
    try:
        bits = (values[kept] > 0).astype(int)
        trip = offcal.trip(inputs[kept], bits)
    except offcal.TrimError as exc:
        raise BenchError(f"{what}: {exc} (input {inputs.min() * 1e3:.1f} to "
                         f"{inputs.max() * 1e3:.1f} mV)")
    i = int(np.flatnonzero(np.diff(bits))[0])
    bracket = tuple(sorted((inputs[kept[i]], inputs[kept[i + 1]])))
    return trip, bracket, inputs[weak]


def check_undecided(halves, step, what):
    """An undecided output is allowed only about the trip: within one threshold step of
    the band that the two halves' brackets span, since the latch's memory of its last
    decision moves its trip by the split between them. Anywhere else a working latch
    has long decided, and the bench stops."""
    low = min(h[1][0] for h in halves) - abs(step)
    high = max(h[1][1] for h in halves) + abs(step)
    for h in halves:
        for x in h[2]:
            if not low <= x <= high:
                raise BenchError(f"{what}: output under {WEAK * 1e3:.0f} mV at an input "
                                 f"of {x * 1e3:.1f} mV, outside {low * 1e3:.1f} to "
                                 f"{high * 1e3:.1f} mV about the trip")


def probe_list():
    nodes = ["cksp", "cksn", "sep", "sen", "sop", "son"]
    for p, n in OWN.values():
        nodes += [p, n]
    for p, n in MUX.values():
        nodes += [p, n]
    return [f"v({n})" for n in nodes]


def first_after(phase, t):
    """Index of the first sample of PHASE at or after time T."""
    offset = UI if phase == "e" else PERIOD
    return int(np.ceil((t - CK_START - offset) / PERIOD - 1e-9))


def instants_at(w, phase, slots):
    """Measured sampling instants of the given sample indices."""
    t = w["time"]
    found = edges(t, w["v(cksp)"] - w["v(cksn)"], rising=(phase == "o"))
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
    found = edges(t, clock, rising=(phase == "e"))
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


def transfer_from(inputs, outputs, half):
    """The summers' output against the tap input, as the monotonic piece about zero
    input, sorted by rising output. It must reach REACH times HALF each way, where
    the tap still steers, or a ramp of HALF cannot be placed."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size != outputs.size or inputs.size < 3 or \
            not (np.isfinite(inputs).all() and np.isfinite(outputs).all()):
        raise BenchError("the summers' transfer is garbled")
    order = np.argsort(inputs)
    x, y = inputs[order], outputs[order]
    centre = int(np.argmin(np.abs(x)))
    sense = np.sign(y[min(centre + 1, x.size - 1)] - y[max(centre - 1, 0)])
    if sense == 0:
        raise BenchError("the summers' output does not move with the tap input")
    low, high = centre, centre
    while low > 0 and (y[low] - y[low - 1]) * sense > 0:
        low -= 1
    while high < x.size - 1 and (y[high + 1] - y[high]) * sense > 0:
        high += 1
    x, y = x[low:high + 1], y[low:high + 1]
    if sense < 0:
        x, y = x[::-1], y[::-1]
    # ramp points are interpolated on it, so no step of the input may jump the output
    if np.max(np.diff(y)) > half / 4:
        raise BenchError(f"the summers' transfer jumps by {np.max(np.diff(y)) * 1e3:.1f} mV "
                         "between neighbouring inputs")
    if y[0] > -REACH * half or y[-1] < REACH * half:
        raise BenchError(f"the summers reach {y[0] * 1e3:.1f} to {y[-1] * 1e3:.1f} mV, short "
                         f"of {REACH:.1f} times the ramp's +-{half * 1e3:.0f} mV")
    return x, y


def measure_transfer(cfg, header):
    """Both summers' transfer, nominal devices, as the mean of a rising and a falling
    ramp of the tap input, so that the summers' delay drops out."""
    probes = ["v(d2se)", "v(sep)", "v(sen)", "v(sop)", "v(son)"]
    spice.run(transfer_deck(cfg, header), cfg["folder"], "transfer.sp", timeout=600)
    w = spice.read_wrdata(cfg["folder"] / "transfer.txt", probes)
    return both_ways(w["time"], w["v(d2se)"],
                     ((w["v(sep)"] - w["v(sen)"]) + (w["v(sop)"] - w["v(son)"])) / 2)


def both_ways(t, inputs, outputs):
    """The mean of the rising and the falling ramp's outputs on a common input grid, made
    odd in the input: with nominal devices the summers are symmetric, while the mean of
    the two ways still read 1.6 to 5.9 mV at zero input over the crossed corners, which
    moved the fine ramp off the held input."""
    top = TRANSFER_HOLD + TRANSFER_RAMP
    up = (t >= TRANSFER_HOLD) & (t <= top)
    down = t >= top
    if up.sum() < 10 or down.sum() < 10:
        raise BenchError("the summers' transfer ramps are missing or short")
    grid = np.linspace(-TRANSFER_SPAN, TRANSFER_SPAN, 161)
    rising = np.interp(grid, inputs[up], outputs[up])
    falling = np.interp(grid, inputs[down][::-1], outputs[down][::-1])
    mean = (rising + falling) / 2
    return grid, (mean - mean[::-1]) / 2


def tap_input(transfer, level):
    """Tap input that puts the summers' output at LEVEL (volts)."""
    x, y = transfer
    if np.any(np.abs(level) > np.max(np.abs(y))):
        raise BenchError(f"a ramp level of {np.max(np.abs(level)) * 1e3:.1f} mV is beyond "
                         "the summers' transfer")
    return np.interp(level, y, x)


def ramp(transfer, t0, half, samples, hold_until=0.0, offset=0.0):
    """Tap input points: held at zero, then up from -HALF to +HALF (volts at the
    summer output) over SAMPLES samples from T0 and down again over as many, placed
    on the measured transfer so that the output moves about evenly. OFFSET is the
    summer's own output at zero input, which the ramp takes out. Returns the points,
    the first sample of each phase and the end."""
    first = {p: first_after(p, t0) for p in "eo"}
    start = min(sample_time(p, first[p]) for p in "eo") - 0.05e-9
    top = max(sample_time(p, first[p] + samples - 1) for p in "eo") + 0.05e-9
    end = max(sample_time(p, first[p] + 2 * samples - 1) for p in "eo") + 0.05e-9
    points = [(0.0, 0.0), (hold_until, 0.0),
              (start - 0.1e-9, tap_input(transfer, -half - offset))]
    for u in np.linspace(-1, 1, 9):
        points.append((start + (u + 1) / 2 * (top - start),
                       tap_input(transfer, u * half - offset)))
    for u in np.linspace(1, -1, 9)[1:]:
        points.append((top + (1 - u) / 2 * (end - top), tap_input(transfer, u * half - offset)))
    return [(t, float(v)) for t, v in points], first, end


def check_span(inputs, half, what):
    """The ramp's samples at the summer must span most of +-HALF; a ramp that falls
    short leaves the slicers with trips outside it."""
    span = float(np.max(inputs) - np.min(inputs))
    if span < SPAN_SHARE * 2 * half:
        raise BenchError(f"{what}: the summer output spans {span * 1e3:.1f} mV, short of "
                         f"{SPAN_SHARE * 2 * half * 1e3:.0f} mV")


def trips_from(w, first, samples, half, what, step):
    """Each slicer's trip points on the rising and the falling half of a ramp, read at
    its own output at the end of each hold: (centre, rising less falling). A delay
    between the input and the decision, or a latch that keeps part of its last
    decision, moves the two apart; the centre is free of both."""
    trips = {}
    for phase in "eo":
        times = instants_at(w, phase, range(first[phase], first[phase] + 2 * samples))
        inputs = read(w, *SUMMER[phase], times)
        check_span(inputs, half, f"{what}, phase {phase.upper()}")
        for name in SLICERS:
            if PHASE[name] == phase:
                outputs = at_hold_end(w, phase, OWN[name], times)
                label = f"{what}, {NAMES[name]}"
                halves = (ramp_trip(inputs[:samples], outputs[:samples], label),
                          ramp_trip(inputs[samples:], outputs[samples:], label))
                check_undecided(halves, step, label)
                first_half, second_half = halves[0][0], halves[1][0]
                rising = inputs[samples - 1] > inputs[0]
                up, down = (first_half, second_half) if rising else (second_half, first_half)
                trips[name] = ((up + down) / 2, up - down)
    return trips


def held_levels(w, hold):
    return {p: float(np.mean(read(w, *SUMMER[p], instants_at(
        w, p, range(hold[p], hold[p] + HOLD_SAMPLES))))) for p in "eo"}


def held_run(cfg, ns):
    """Every code at 0 and the held input only: each summer's own output there."""
    hold = {p: first_after(p, FIRST) for p in "eo"}
    end = max(sample_time(p, hold[p] + HOLD_SAMPLES - 1) for p in "eo") + 0.05e-9
    codes = {name: [(0.0, 0)] for name in SLICERS}
    probes = probe_list()
    text = deck(cfg, codes, [(0.0, 0.0)], end, probes, "held.txt", start=ns)
    spice.run(text, cfg["folder"], "held.sp", timeout=600)
    return held_levels(spice.read_wrdata(cfg["folder"] / "held.txt", probes), hold)


def raw_run(cfg, ns, step, transfer, offset):
    """Every code at 0: the held input, then a wide ramp about zero at each summer
    output. Its span holds the slicers' offsets, which the summers' own (OFFSET, up to
    40 mV) would otherwise move out of it."""
    hold = {p: first_after(p, FIRST) for p in "eo"}
    t0 = max(sample_time(p, hold[p] + HOLD_SAMPLES) for p in "eo")
    d2 = {}
    for p in "eo":
        d2[p], first, end = ramp(transfer, t0 + 0.3e-9, WIDE_MV * 1e-3, WIDE_SAMPLES,
                                 hold_until=t0, offset=offset[p])
    codes = {name: [(0.0, 0)] for name in SLICERS}
    probes = probe_list()
    text = deck(cfg, codes, d2, end + 0.1e-9, probes, "raw.txt", start=ns)
    spice.run(text, cfg["folder"], "raw.sp", timeout=1800)
    w = spice.read_wrdata(cfg["folder"] / "raw.txt", probes)
    return trips_from(w, first, WIDE_SAMPLES, WIDE_MV * 1e-3, "wide ramp", step), \
        held_levels(w, hold)


def fine_run(cfg, ns, trimmed, direction, step, transfer):
    """Every slicer at its trimmed code with a fine ramp across the held input; then,
    through the muxes with the other phase parked, the slicer under trim four codes
    each side of it."""
    park = {"ep": -PARK, "en": PARK, "op": -PARK, "on": PARK}
    codes = {name: [(0.0, 0), (START, trimmed[name])] for name in SLICERS}
    d2, first, end = ramp(transfer, START + SETTLE, FINE_MV * 1e-3, FINE_SAMPLES, hold_until=START)
    t = end + 0.05e-9
    d2.append((t, 0.0))
    plan = []
    for name in ("ep", "en", "op", "on"):
        phase = PHASE[name]
        riders = [name] + (["x"] if name == "ep" else [])
        for partner in SLICERS:
            if PHASE[partner] != phase and partner != "x":
                codes[partner].append((t, park[name]))
        for who in riders:
            codes[who].append((t, trimmed[who] - CHECK_CODES * direction[who]))
        m_near = first_after(phase, t + SETTLE)
        turn = sample_time(phase, m_near) + 30e-12
        for who in riders:
            codes[who].append((turn, trimmed[who] + CHECK_CODES * direction[who]))
        m_far = first_after(phase, turn + SETTLE)
        plan.append((name, phase, m_near, m_far))
        t = sample_time(phase, m_far) + READ_MUX + 0.02e-9
    for name in SLICERS:
        codes[name].append((t, trimmed[name]))
    probes = probe_list()
    text = deck(cfg, codes, d2, t + 0.05e-9, probes, "fine.txt", start=ns)
    spice.run(text, cfg["folder"], "fine.sp", timeout=1800)
    w = spice.read_wrdata(cfg["folder"] / "fine.txt", probes)

    through, level = {}, {}
    for name, phase, m_near, m_far in plan:
        times = instants_at(w, phase, [m_near, m_far])
        level[phase] = float(np.mean(read(w, *SUMMER[phase], times)))
        pairs = [(name, MUX[phase])] + ([("x", MUX["x"])] if name == "ep" else [])
        for who, mux in pairs:
            through[who] = decisions(read(w, *mux, times + READ_MUX), f"mux, {NAMES[who]}")
            own = decisions(at_hold_end(w, phase, OWN[who], times), f"check, {NAMES[who]}")
            if list(through[who]) != list(own):
                raise BenchError(f"with the other phase parked the mux does not pass "
                                 f"{NAMES[who]}'s decisions ({list(own)} -> "
                                 f"{list(through[who])})")
            if through[who][0] == through[who][1]:
                raise BenchError(f"{NAMES[who]}: the count through the mux did not move "
                                 f"with the code")
    return trips_from(w, first, FINE_SAMPLES, FINE_MV * 1e-3, "fine ramp", step), through, level


CURVE = (-100, -60, -30, -10, -1, 0, 1, 10, 30, 60, 100)
COARSE = (-100, 0, 100)
# The step runs from 1.7 mV per code hot with low-sheet rppd to 2.4 at cold, so the
# coarse pass looks within 120 mV of 2 mV per code; the fine pass looks 25 mV about the
# coarse curve. ngspice finds no crossing between a sweep's first two points, and a
# point on the threshold itself fails the measure, so no point sits on a centre.
COARSE_POINTS = tuple(-0.125 + 0.03 * k for k in range(9))
FINE_POINTS = (-0.025, -0.015, -0.005, 0.005, 0.015, 0.025)


def curve_deck(cfg, header, codes, centres, points):
    """One slicer front at DC, nominal devices, the latch held transparent: a sweep of
    the input by POINTS about each code's centre, and the input at which the preamp
    output crosses zero."""
    vdd = cfg["vdd"]
    lines = ["* slicer front threshold against code",
             f".include {header}", f".include {cfg['netlist']}",
             "Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}", "Iref vcc iref 100u",
             "XBIAS iref vbn vtt vcc vdd 0 bias",
             "Vcm cm 0 {vcc-0.3}", "Vdiff vd 0 0",
             "Ep ip0 cm vd 0 0.5", "En in0 cm vd 0 -0.5", "Rp ip0 ip 50", "Rn in0 in 50",
             "Vckp ckp 0 {vcc-0.9}", "Vckn ckn 0 {vcc-1.2}"]
    lines += [f"Vc{b} c{b} 0 0" for b in range(9)]
    pins = " ".join(f"c{b}" for b in range(9))
    lines += [f"XS ip in ckp ckn qp qn {pins} 0 vbn vcc vdd 0 slicer",
              ".options rshunt=1e9", ".control"]
    step = points[1] - points[0]
    for code, centre in zip(codes, centres):
        lines += [f"alter vc{b} dc = {vdd * bit:.4f}" for b, bit in enumerate(code_bits(code))]
        lines += [f"dc vdiff {centre + points[0]:.5f} {centre + points[-1]:.5f} {step:.5f}",
                  "let f = v(xs.ap)-v(xs.an)", f"meas dc thr_{code_tag(code)} when f=0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def code_tag(code):
    return f"m{-code}" if code < 0 else f"{code}"


def own_step(fine_trip, raw_trip, k0, slope, what):
    """The slicer's own mean step from code 0 to K0, where it differs from the nominal
    front's SLOPE (DAC mismatch); near K0 the trim rule runs on it. The wide ramp's
    samples, 8 mV apart, leave the raw trip a few millivolts uncertain, so below
    OWN_STEP_CODES the nominal step serves: at code -2 the own step came out negative
    (fast_cold_rcwide). Beyond it a step far from the nominal one stops the bench."""
    if abs(k0) < OWN_STEP_CODES:
        return slope
    step = (fine_trip - raw_trip) / k0
    if not 0.5 * slope <= step <= 1.5 * slope:
        raise BenchError(f"{what}: its own step {step * 1e3:.3f} mV per code from code 0 to "
                         f"{k0} is far from the front's {slope * 1e3:.3f}")
    return step


def check_held(*runs):
    """Every run must hold the same sample: another draw moves the held level by 10 mV
    or more, while the start's settling and the slicers' codes moved it by up to
    1.05 mV between the raw and the fine run (fast_cold_rcwide, three taps)."""
    for before, after in zip(runs[:-1], runs[1:]):
        for phase in ("e", "o"):
            if not abs(after[phase] - before[phase]) <= HELD_TOLERANCE:
                raise BenchError(f"the held level moved from {before[phase] * 1e3:.2f} mV "
                                 f"to {after[phase] * 1e3:.2f} mV between runs")


def thresholds_from(found, codes, what):
    """The measured threshold of every code, or a plain stop for the first missing."""
    out = {}
    for code in codes:
        value = found.get(f"thr_{code_tag(code)}")
        if value is None or not np.isfinite(value):
            raise BenchError(f"{what}: no crossing at code {code}")
        out[code] = value
    return out


def fine_centres(coarse, codes):
    """Centre of each code's fine window, on the coarse curve, so that the window
    follows the step that the coarse pass measured."""
    known = sorted(coarse)
    if len(known) < 2 or min(codes) < known[0] or max(codes) > known[-1]:
        raise BenchError("the coarse curve does not span the codes")
    return list(np.interp(codes, known, [coarse[c] for c in known]))


def curve(cfg, header):
    """Threshold against code of one slicer front in two passes: the coarse codes over a
    wide window along 2 mV per code, then every code over a narrow one about the
    coarse curve."""
    coarse_found = spice.figures(spice.run(
        curve_deck(cfg, header, COARSE, [c * THR_LSB for c in COARSE], COARSE_POINTS),
        cfg["folder"], "curve_coarse.sp", timeout=600))
    coarse = thresholds_from(coarse_found, COARSE, "coarse threshold curve")
    centres = fine_centres(coarse, CURVE)
    found = spice.figures(spice.run(curve_deck(cfg, header, CURVE, centres, FINE_POINTS),
                                    cfg["folder"], "curve.sp", timeout=600))
    return thresholds_from(found, CURVE, "threshold curve")


def main():
    started = time.process_time()
    cfg = settings()
    ns = start_state(cfg)

    thresholds = curve(cfg, cfg["folder"] / "nominal_header.spice")
    codes = np.array(CURVE, dtype=float)
    values = np.array([thresholds[c] for c in CURVE])
    slope, intercept = np.polyfit(codes, values, 1)
    print("threshold against code, one front at DC, nominal devices:")
    for c in CURVE:
        print(f"  code {c:4d}: {thresholds[c] * 1e3:8.3f} mV")
    print(f"thr_step_mv = {slope * 1e3:.4f}")
    print(f"slope_err_pct = {abs(slope / THR_LSB - 1) * 100:.2f}")
    print(f"curve_max_dev_mv = {np.max(np.abs(values - (slope * codes + intercept))) * 1e3:.3f}")

    transfer = transfer_from(*measure_transfer(cfg, cfg["folder"] / "nominal_header.spice"),
                             WIDE_MV * 1e-3)
    print(f"tap_reach_mv = {min(-transfer[1][0], transfer[1][-1]) * 1e3:.1f}")
    offset = held_run(cfg, ns)
    raw_trips, held = raw_run(cfg, ns, slope, transfer, offset)
    print(f"held_e_mv = {held['e'] * 1e3:.3f}")
    print(f"held_o_mv = {held['o'] * 1e3:.3f}")

    # the rule on the held input, from the raw trip and the front's step
    predicted, direction = {}, {}
    for name in SLICERS:
        level = held[PHASE[name]]
        ones = {k: int(level > raw_trips[name][0] + slope * k)
                for k in range(-LIMIT[name], LIMIT[name] + 1)}
        code, failed = offcal.trim(ones, 1, LIMIT[name])
        if failed:
            raise BenchError(f"trim of {NAMES[name]} fails: no crossing up to its range end")
        predicted[name] = code
        direction[name] = 1 if ones[0] == 1 else -1

    fine_trips, through, again = fine_run(cfg, ns, predicted, direction, slope, transfer)
    check_held(offset, held, again)

    residual, raw, trimmed, step = {}, {}, {}, {}
    for name in SLICERS:
        # the held level of the fine run, nearer in time to its ramp
        level = again[PHASE[name]]
        k0 = predicted[name]
        step[name] = own_step(fine_trips[name][0], raw_trips[name][0], k0, slope, NAMES[name])
        ones = {k: int(level > fine_trips[name][0] + step[name] * (k - k0))
                for k in range(-LIMIT[name], LIMIT[name] + 1)}
        code, failed = offcal.trim(ones, 1, LIMIT[name])
        if failed:
            raise BenchError(f"trim of {NAMES[name]} fails: no crossing up to its range end")
        if abs(code - k0) > 4:
            raise BenchError(f"{NAMES[name]}: trimmed code {code} is far from the code "
                             f"{k0} of the fine ramp")
        trimmed[name] = code
        residual[name] = fine_trips[name][0] + step[name] * (code - k0) - level
        raw[name] = raw_trips[name][0]
        print(f"{NAMES[name]}: trimmed code {code} (fine ramp at {k0}); through the mux "
              f"{through[name][0]} at code {k0 - CHECK_CODES * direction[name]}, "
              f"{through[name][1]} at code {k0 + CHECK_CODES * direction[name]}")
        print(f"code_{name} = {code}")
        print(f"step_mv_{name} = {step[name] * 1e3:.3f}")
        print(f"residual_mv_{name} = {residual[name] * 1e3:.3f}")
        print(f"raw_mv_{name} = {raw[name] * 1e3:.3f}")
        print(f"split_mv_{name} = {fine_trips[name][1] * 1e3:.3f}")
    print(f"residual_mv = {max(abs(v) for v in residual.values()) * 1e3:.3f}")
    print(f"raw_mv = {max(abs(v) for v in raw.values()) * 1e3:.3f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + time.process_time() - started
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, offcal.TrimError, spice.SpiceError) as exc:
        print(f"latch: {exc}", file=sys.stderr)
        sys.exit(1)
