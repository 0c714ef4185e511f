#!/usr/bin/env python3
"""Latch offset bench: the five slicers through their muxes, with the kit's mismatch.

Run by signoff as a command bench, once a sample (SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_VCC and SIGNOFF_TEMP set), or by hand with the same
variables.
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
NAMES = {"ep": "even +h1", "en": "even -h1", "op": "odd +h1", "on": "odd -h1", "x": "error"}
PHASE = {"ep": "e", "en": "e", "x": "e", "op": "o", "on": "o"}
PARK = 100                # full scale of a data slicer, the parked code
DUMMY = 100               # the parked dummy front on summer O
TAP_RULER = 32            # tap 2 code that carries the bench's input, 32 mV full scale
THR_LSB = 2e-3            # nominal threshold step at the slicer input


class BenchError(RuntimeError):
    pass


def settings():
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCC",
            "SIGNOFF_TEMP"]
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
        temp = float(os.environ["SIGNOFF_TEMP"])
    except ValueError as exc:
        raise BenchError(f"corner setting is not a number: {exc}") from exc
    return dict(header=header, netlist=netlist, vdd=vdd, vcc=vcc, temp=temp,
                folder=Path(os.environ["SIGNOFF_DIR"]))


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


def deck(cfg, codes, d2, tstop, probes, wrfile, header=None, nodeset=""):
    """Bias, clock buffer, both summers muted, both look-ahead pairs, the error slicer
    with its mux and retime, and the parked dummy, wired as in rx_slice. CODES maps each
    slicer to its (time, code) changes, D2 is the tap 2 input as (time, volts) points.
    The circuit text never depends on the schedule, so every run of a sample draws the
    same mismatch."""
    vdd = cfg["vdd"]
    lines = ["* five slicers through their muxes, summers muted",
             f".include {header or cfg['header']}", f".include {cfg['netlist']}",
             f".include {ROOT / 'cells/levels/spec_pair.spice'}",
             "Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}",
             "Iref vcc iref 100u",
             "XBIAS iref vbn vtt vcc vdd 0 bias"]

    # CTLE output common mode, through 100 ohm a side (the main pairs are off)
    lines += ["Vin in 0 {vcc-0.3}", "Rinp in inp 100", "Rinn in inn 100"]

    # tap inputs at L2 through 50 ohm; tap 2 carries the bench's slow input
    lines.append(pwl_line("Vd2", "d2s", d2))
    lines += ["Vl2 l2 0 {vcc-1.05}", "Ed2p d2a l2 d2s 0 0.5", "Ed2n d2b l2 d2s 0 -0.5",
              "Rd2p d2a d2p 50", "Rd2n d2b d2n 50", "Rd3 l2 d3 50", "Rd4 l2 d4 50"]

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

    # summers muted, taps 3 and 4 at zero, tap 2 at the ruler's code
    tap2 = [(TAP_RULER >> i) & 1 for i in range(6)] + [0]
    taps = " ".join("vdd" if b else "0" for b in tap2) + " " + " ".join(["0"] * 14)
    for side, out in (("E", "se"), ("O", "so")):
        lines.append(f"XSUM{side} inp inn {out}p {out}n d2p d2n d3 l2 d4 l2 {taps} "
                     f"vdd vbn vcc vdd 0 summer")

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
              f"XSD sop son cksn cksp xdp xdn {thr('d')} vdd vbn vcc vdd 0 slicer",
              "* next stages: tap delay latches and the error decimator's first latch",
              "XTE rep ren cksp cksn tep ten vbn vcc 0 cml_latch itail=0.8m",
              "XTO rop ron cksn cksp top ton vbn vcc 0 cml_latch itail=0.8m",
              "XEF xrp xrn cksn cksp efp efn vbn vcc 0 cml_latch itail=0.4m",
              "* wire est", "Crep rep 0 10f", "Cren ren 0 10f", "Crop rop 0 10f",
              "Cron ron 0 10f", "Cxrp xrp 0 10f", "Cxrn xrn 0 10f"]

    lines.append(".options method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 maxord=2 "
                 "rshunt=1e9 gminfactor=100")
    if nodeset:
        lines.append(nodeset)
    lines.append(".control")
    if probes:
        lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                  f"tran 1p {tstop:.4e} 0 2p", "wrdata " + wrfile + " " + " ".join(probes)]
    else:
        lines += ["op", "print all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


COARSE = list(range(-96, 97, 8))   # codes of the coarse pass, one sample each
STEP = 8
START = 0.3e-9            # every run starts at code 0, where the first guess was made
FIRST_E = 3               # first even-phase sample used (0.64 ns), after settling
FIRST_O = 2               # first odd-phase sample used (0.58 ns)
READ_OWN = 50e-12         # a slicer's own output is read this long after its sample
READ_MUX = 107e-12        # and the retime output after the mux, while it holds
RAMP_MV = 17.0            # the fine ramp spans this much each side of the held input
RAMP_SAMPLES = 24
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


def nodeset(cfg):
    """Node voltages of the nominal circuit as .nodeset: the mismatch circuit's
    operating point fails in gmin and source stepping from scratch, and converges
    at once from here."""
    codes = {name: [(0.0, 0)] for name in SLICERS}
    text = deck(cfg, codes, [(0.0, 0.0)], 1e-9, None, None, header=nominal_header(cfg))
    out = spice.run(text, cfg["folder"], "nodeset.sp", timeout=600)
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
    return ".nodeset " + " ".join(f"v({n})={v:.6g}" for n, v in values)


def edges(t, v, rising):
    s = np.sign(v)
    idx = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0)) if rising else \
        np.flatnonzero((s[:-1] > 0) & (s[1:] <= 0))
    return t[idx] - v[idx] * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def instants(w, phase, count, first):
    """Measured sampling instants: crossings of the buffered clock, nearest the nominal ones."""
    t = w["time"]
    ck = w["v(cksp)"] - w["v(cksn)"]
    found = edges(t, ck, rising=(phase == "o"))
    out = []
    for m in range(first, first + count):
        nominal = sample_time(phase, m)
        near = found[np.abs(found - nominal) < UI / 2]
        if near.size != 1:
            raise BenchError(f"no clock edge near {nominal * 1e9:.4f} ns")
        out.append(float(near[0]))
    return np.array(out)


def read(w, p, n, times):
    t = w["time"]
    return np.interp(times, t, w[f"v({p})"] - w[f"v({n})"])


def decisions(values, what):
    """Signs of differential outputs as 0 or 1; an output under 20 mV is no decision."""
    values = np.asarray(values)
    weak = np.flatnonzero(np.abs(values) < 0.02)
    if weak.size:
        raise BenchError(f"{what}: output under 20 mV at sample {int(weak[0])} "
                         f"({values[weak[0]] * 1e3:.1f} mV)")
    return (values > 0).astype(int)


def probe_list():
    nodes = ["cksp", "cksn", "sep", "sen", "sop", "son"]
    for p, n in OWN.values():
        nodes += [p, n]
    for p, n in MUX.values():
        nodes += [p, n]
    return [f"v({n})" for n in nodes]


def coarse(cfg, ns):
    """Held input, every slicer's code stepped through COARSE, one sample a code."""
    count = len(COARSE)
    codes = {}
    for name in SLICERS:
        phase, first = (PHASE[name], FIRST_E if PHASE[name] == "e" else FIRST_O)
        changes = [(0.0, 0), (START, COARSE[0])]
        for n in range(1, count):
            changes.append((sample_time(phase, first + n - 1) + 30e-12, COARSE[n]))
        codes[name] = changes
    tstop = max(sample_time("e", FIRST_E + count), sample_time("o", FIRST_O + count))
    probes = probe_list()
    text = deck(cfg, codes, [(0.0, 0.0)], tstop, probes, "coarse.txt", nodeset=ns)
    spice.run(text, cfg["folder"], "coarse.sp", timeout=1800)
    w = spice.read_wrdata(cfg["folder"] / "coarse.txt", probes)
    seen, held = {}, {}
    for phase in ("e", "o"):
        times = instants(w, phase, count, FIRST_E if phase == "e" else FIRST_O)
        held[phase] = float(np.mean(read(w, *SUMMER[phase], times)))
        for name in SLICERS:
            if PHASE[name] != phase:
                continue
            d = decisions(read(w, *OWN[name], times + READ_OWN), f"coarse pass, {NAMES[name]}")
            seen[name] = {COARSE[n]: int(d[n]) for n in range(count)}
    return seen, held


def bracket(seen):
    """The two coarse codes, from the nominal code outwards, between which the decision
    on the held input turns: (last code on the nominal code's side, first beyond)."""
    first = seen[0]
    step = -STEP if first == 0 else STEP
    code = 0
    while code + step in seen:
        if seen[code + step] != first:
            return code, code + step
        code += step
    raise BenchError(f"the decision does not turn between code 0 and code {code}")


def check_and_ramp(cfg, ns, brackets):
    """Through the muxes, the other phase parked: the slicer under trim at both codes of
    its bracket. Then every slicer at the nearer code of its bracket, with the input
    ramped slowly across the held level."""
    phases = ["ep", "en", "op", "on"]
    park = {"ep": -PARK, "en": PARK, "op": -PARK, "on": PARK}
    codes = {name: [(0.0, 0), (START, brackets[name][0])] for name in SLICERS}
    reads = {}
    for j, name in enumerate(phases):
        phase = PHASE[name]
        other = "o" if phase == "e" else "e"
        first = (FIRST_E if phase == "e" else FIRST_O) + 3 * j
        start = sample_time(phase, first - 1) + 30e-12
        for partner in SLICERS:
            if PHASE[partner] == other and partner != "x":
                codes[partner].append((start, park[name]))
        codes[name].append((start, brackets[name][0]))
        turn_at = sample_time(phase, first + 1) + 30e-12
        codes[name].append((turn_at, brackets[name][1]))
        if name == "ep":
            codes["x"].append((turn_at, brackets["x"][1]))
        reads[name] = (phase, first + 1)

    # every slicer back at the nearer code of its bracket for the ramp
    ramp_first = {p: (FIRST_E if p == "e" else FIRST_O) + 3 * len(phases) + 2 for p in "eo"}
    back = min(sample_time("e", ramp_first["e"] - 2), sample_time("o", ramp_first["o"] - 2))
    for name in SLICERS:
        codes[name].append((back, brackets[name][0]))

    # tap 2 input shaped so that the summer output ramps about evenly
    vt = thermal_voltage(cfg["temp"])
    d2_start = sample_time("e", ramp_first["e"] - 1)
    d2_end = sample_time("e", ramp_first["e"] + RAMP_SAMPLES)
    d2 = [(0.0, 0.0)]
    for u in np.linspace(-1, 1, 9):
        level = u * RAMP_MV / TAP_RULER
        d2.append((d2_start + (u + 1) / 2 * (d2_end - d2_start), 2 * vt * np.arctanh(level)))
    tstop = max(sample_time(p, ramp_first[p] + RAMP_SAMPLES) for p in "eo") + 0.05e-9
    probes = probe_list()
    text = deck(cfg, codes, d2, tstop, probes, "check.txt", nodeset=ns)
    spice.run(text, cfg["folder"], "check.sp", timeout=1800)
    w = spice.read_wrdata(cfg["folder"] / "check.txt", probes)

    through, held = {}, {}
    for name, (phase, first) in reads.items():
        times = instants(w, phase, 2, first)
        held[phase] = float(np.mean(read(w, *SUMMER[phase], times)))
        pairs = [(name, MUX[phase])] + ([("x", MUX["x"])] if name == "ep" else [])
        for who, mux in pairs:
            through[who] = decisions(read(w, *mux, times + READ_MUX), f"mux, {NAMES[who]}")
            own = decisions(read(w, *OWN[who], times + READ_OWN), f"check, {NAMES[who]}")
            if list(through[who]) != list(own):
                raise BenchError(f"with the other phase parked the mux does not pass "
                                 f"{NAMES[who]}'s decisions ({list(own)} -> "
                                 f"{list(through[who])})")

    trips = {}
    for phase in ("e", "o"):
        times = instants(w, phase, RAMP_SAMPLES, ramp_first[phase])
        inputs = read(w, *SUMMER[phase], times)
        for name in SLICERS:
            if PHASE[name] == phase:
                d = decisions(read(w, *OWN[name], times + READ_OWN), f"ramp, {NAMES[name]}")
                trips[name] = offcal.trip(inputs, d)
    return through, trips, held


def thermal_voltage(temp_c):
    return 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19


CURVE = (-100, -60, -30, -10, -1, 0, 1, 10, 30, 60, 100)


def curve(cfg, header):
    """Threshold against code of one slicer front at DC, nominal devices: the input at
    which the preamp output crosses zero, with the latch held transparent."""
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
    for code in CURVE:
        lines += [f"alter vc{b} dc = {vdd * bit:.4f}" for b, bit in enumerate(code_bits(code))]
        tag = f"m{-code}" if code < 0 else f"{code}"
        # four points 20 mV apart around the nominal threshold, none on it; the front is
        # linear there, and a point where the output is exactly zero fails the measure
        centre = code * THR_LSB
        lines += [f"dc vdiff {centre - 0.035:.4f} {centre + 0.025:.4f} 0.02",
                  "let f = v(xs.ap)-v(xs.an)", f"meas dc thr_{tag} when f=0"]
    lines += [".endc", ".end", ""]
    out = spice.run("\n".join(lines), cfg["folder"], "curve.sp", timeout=600)
    found = spice.figures(out)
    thresholds = {}
    for code in CURVE:
        tag = f"thr_m{-code}" if code < 0 else f"thr_{code}"
        if tag not in found:
            raise BenchError(f"the threshold curve has no crossing at code {code}")
        thresholds[code] = found[tag]
    return thresholds


def main():
    started = time.process_time()
    cfg = settings()
    ns = nodeset(cfg)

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

    seen, held = coarse(cfg, ns)
    print(f"held_e_mv = {held['e'] * 1e3:.3f}")
    print(f"held_o_mv = {held['o'] * 1e3:.3f}")
    brackets = {name: bracket(seen[name]) for name in SLICERS}
    through, trips, again = check_and_ramp(cfg, ns, brackets)
    for phase in ("e", "o"):
        # both runs must hold the same sample: the held level shows its mismatch
        if abs(again[phase] - held[phase]) > 0.3e-3:
            raise BenchError(f"the held level moved from {held[phase] * 1e3:.2f} mV to "
                             f"{again[phase] * 1e3:.2f} mV between runs")

    residual, raw, trimmed = {}, {}, {}
    for name in SLICERS:
        lo, hi = brackets[name]
        if [seen[name][lo], seen[name][hi]] != list(through[name]):
            raise BenchError(f"{NAMES[name]} through the mux decides {list(through[name])} "
                             f"at codes {lo} and {hi}, not as in the coarse pass")
        level = held[PHASE[name]]
        # trip at every code from the trip at lo and the front's measured step
        ones = {k: int(level > trips[name] + slope * (k - lo))
                for k in range(-LIMIT[name], LIMIT[name] + 1)}
        if ones[lo] != seen[name][lo] or ones[hi] != seen[name][hi]:
            raise BenchError(f"{NAMES[name]}: the ramp's trip point does not lie between "
                             f"codes {lo} and {hi}")
        code, failed = offcal.trim(ones, 1, LIMIT[name])
        if failed:
            raise BenchError(f"trim of {NAMES[name]} failed: no crossing up to its range end")
        trimmed[name] = code
        residual[name] = trips[name] + slope * (code - lo) - level
        raw[name] = trips[name] - slope * lo - level
        print(f"{NAMES[name]}: turns between codes {lo} and {hi} on the held input, "
              f"through the mux {through[name][0]} then {through[name][1]}; trimmed code {code}")
        print(f"code_{name} = {code}")
        print(f"residual_mv_{name} = {residual[name] * 1e3:.3f}")
        print(f"raw_mv_{name} = {raw[name] * 1e3:.3f}")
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
