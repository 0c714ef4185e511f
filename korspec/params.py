"""Parameters of the real-number model, measured on transistors at one corner.

Run as a command bench (python3 -m korspec.params) with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_VCC set.
"""
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from korspec import corners, fit, prbs, pwl, spice, timing

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "benches/parts/channel.spice"

UI = 62.5e-12

# transmitters
START = 1e-9
EDGE = 20e-12
SWING = 0.4               # EMF per side, 800 mVppd into a matched load
# Fit start states: the lane's (0x5A, 0x1C3) moved on by 64 and 256 bits, so that the
# fit's aggressor bits lie clear of the lane's 233 and no lane sample carries a history
# the fit saw. A PRBS7 victim repeats every 127 bits; its start moves by half a period.
PRBS_SEED = 0x18
AGGRESSOR_ORDER = 9
AGGRESSOR_SEED = 0x14C

# channel-only sweep
CHANNEL_BITS = 200
CHANNEL_SETTLE = 24
CHANNEL_PHASES = 32

# front-end run
FRONT_BITS = 120
FRONT_SETTLE = 12         # AC coupling and bias settle before the fitted symbols
FRONT_TMAX = 2e-12        # convergence study against 1 ps (notes)
FRONT_START = 0.4e-9
CLOCK_START = FRONT_START - 0.3e-9     # 2.4 clock periods ahead of the data
PHASES = 16
PRE, POST = 1, 10
AGGRESSOR_LAGS = (-4, 8)
BOOST = 4                 # committed CTLE boost code

# summer tail taps
TAP_CODES = (-63, -32, -31, -8, -1, 0, 1, 8, 31, 32, 63)
TAP_SETTLE = 0.01         # settled within 1 % of the step
# Sub-steps per input state of the tap sweep. At 105 C every fresh operating point
# needs gmin stepping, so the sweep walks from point to point in quarter swings; at
# 27 and -40 C most such steps fail Newton, and a fresh point per state costs less
# (notes/params-cpu.md).
TAP_STEPS = {"slow": 4}

FORMAT = "korspec-model-parameters 1"


class ParamsError(RuntimeError):
    pass


def settings(environ=None):
    environ = os.environ if environ is None else environ
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
            "SIGNOFF_VCC"]
    missing = [n for n in need if not environ.get(n)]
    if missing:
        raise ParamsError("missing environment: " + ", ".join(missing))
    corner = environ["SIGNOFF_CORNER"]
    try:
        known = corners.names()
    except corners.CornerError as exc:
        raise ParamsError(str(exc)) from exc
    if corner not in known:
        raise ParamsError(f"unknown corner '{corner}' (expected one of {', '.join(known)})")
    header = Path(environ["SIGNOFF_HEADER"])
    netlist = Path(environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file() or path.stat().st_size == 0:
            raise ParamsError(f"missing or empty input {path}")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
        vcc = float(environ["SIGNOFF_VCC"])
    except ValueError as exc:
        raise ParamsError(f"supply is not a number: {exc}") from exc
    return dict(corner=corner, header=header, netlist=netlist, vdd=vdd, vcc=vcc,
                folder=Path(environ["SIGNOFF_DIR"]))


def bits_of(code, width):
    return [(code >> i) & 1 for i in range(width)]


def sign_magnitude(code, width):
    """Pin levels (0/1) of a signed code: WIDTH magnitude bits, then the sign (1 = negative)."""
    code = int(code)
    if abs(code) >= 1 << width:
        raise ParamsError(f"code {code} does not fit {width} magnitude bits")
    return bits_of(abs(code), width) + [1 if code < 0 else 0]


def bench_source(element, plus, minus, points):
    """A breakpoint-free bench source, `B... V = pwl(time, ...)`. A PWL V source puts a
    breakpoint at every corner of its wave, and the simulator steps down to each."""
    pairs = [f"{t:.6e}, {v:.6g}" for t, v in points]
    rows = [", ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4)]
    return f"{element} {plus} {minus} V = pwl(time, " + ",\n+ ".join(rows) + ")"


def differential(name, node_p, node_n, points):
    """A bench source pair, the negative side mirrored."""
    negative = np.column_stack([points[:, 0], -points[:, 1]])
    return (bench_source(f"B{name}p", node_p, "0", points) + "\n"
            + bench_source(f"B{name}n", node_n, "0", negative))


def transmitter(name, node_p, node_n, pattern, start):
    """EMF pair of one bench transmitter, each side starting at its mid level."""
    points = pwl.nrz(pattern, UI, EDGE, SWING, -SWING, start=start, initial=0.0)
    return differential(name, node_p, node_n, points)


def crossing(x, y):
    """X where Y first changes sign, interpolated; None when it never does."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2 or not np.isfinite(y).all():
        raise ParamsError("a sweep is empty, uneven or holds a NaN")
    change = np.flatnonzero(np.sign(y[:-1]) * np.sign(y[1:]) <= 0)
    if change.size == 0:
        return None
    i = change[0]
    if y[i] == y[i + 1]:
        return float(x[i])
    return float(x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


# ---------------------------------------------------------------------------
# aggressor phase (design review L8)

def phase_fits(t, v, victim, aggressor, offsets, settle, pre=PRE, post=POST,
               aggressor_lags=AGGRESSOR_LAGS, shifts=None, start=START):
    """Least-squares pulses of V sampled at START + n UI + OFFSET, one fit per offset.

    Symbol n is the victim's and the aggressor's bit n (both transmitters start at
    START unless the caller shifts one); the first SETTLE symbols are left out.
    With SHIFTS (whole UI, one per offset) the lags of each fit move down by its
    shift, so that lag k + shift of every fit names the same instant.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.isfinite(v).all():
        raise ParamsError("waveform is empty, uneven or holds a NaN")
    fits = []
    shifts = [0] * len(offsets) if shifts is None else shifts
    for offset, shift in zip(offsets, shifts):
        index = np.arange(settle, victim.size)
        instants = start + index * UI + offset
        inside = instants <= t[-1]
        if inside.sum() < victim.size // 2:
            raise ParamsError(f"the run ends before half of the symbols at offset "
                              f"{offset * 1e12:.1f} ps")
        index, instants = index[inside], instants[inside]
        try:
            fits.append(fit.pulses(np.interp(instants, t, v), index, victim, aggressor,
                                   pre=pre + shift, post=post - shift,
                                   aggressor_lags=(aggressor_lags[0] - shift,
                                                   aggressor_lags[1] - shift)))
        except ValueError as exc:
            raise ParamsError(f"pulse fit at {offset * 1e12:.1f} ps: {exc}") from exc
    return fits


def worst_aggressor(fits, offsets):
    """Aggressor delay that puts its worst crosstalk on the victim's sampling phase.

    The victim samples at the offset of its largest cursor. Delaying the aggressor
    by D puts its pulse of offset (victim - D) on that instant, so the worst D
    maximises the peak crosstalk sum |x[k]| over the offsets. Returns the delay,
    the victim's offset and the crosstalk at that delay and at no delay.
    """
    if len(fits) != len(offsets) or len(fits) < 2:
        raise ParamsError("need one fit per offset, at least two")
    peak = [max(f.victim.values()) for f in fits]
    best = int(np.argmax(peak))
    crosstalk = np.array([sum(abs(x) for x in f.aggressor.values()) for f in fits])
    if not crosstalk.any():
        raise ParamsError("no crosstalk at any offset: is the aggressor connected?")
    worst = int(np.argmax(crosstalk))
    span = len(offsets) * (offsets[1] - offsets[0])
    delay = (offsets[best] - offsets[worst]) % span
    return dict(delay=float(delay), victim_offset=float(offsets[best]),
                crosstalk=float(crosstalk[worst]), crosstalk_no_delay=float(crosstalk[best]),
                cursor=float(peak[best]))


def channel_deck(cfg, victim, aggressor, tstop):
    lines = ["* channel only: transmitters, channel, far-end pads and loads",
             f".include {cfg['header']}", f".include {CHANNEL}",
             transmitter("tx", "tx_p", "tx_n", victim, START),
             transmitter("ag", "ag_p", "ag_n", aggressor, START),
             "Xtx tx_p tx_n ag_p ag_n ch_tp ch_tn ch_ap ch_an 0 txside",
             "Xch ch_tp ch_tn ch_ap ch_an padp padn agr_p agr_n 0 channel",
             "Xag agr_p agr_n 0 farterm",
             "* victim far end: pad and ESD, 50 ohm per side",
             "Cpadp padp 0 200f", "Cpadn padn 0 200f",
             "Rpadp padp 0 50", "Rpadn padn 0 50",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             "save v(padp) v(padn)", "option klu",
             f"tran 1p {tstop:.4e} 0 1p",
             "wrdata channel.txt v(padp) v(padn)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def aggressor_phase(cfg, folder):
    """The channel is linear, so one run with both pairs switching serves every
    aggressor delay: the fit at each offset separates the two pulses."""
    victim = prbs.prbs7(CHANNEL_BITS, seed=PRBS_SEED)
    aggressor = prbs.prbs(AGGRESSOR_ORDER, CHANNEL_BITS, seed=AGGRESSOR_SEED)
    tstop = START + CHANNEL_BITS * UI
    spice.run(channel_deck(cfg, victim, aggressor, tstop), folder, "channel.sp")
    w = spice.read_wrdata(folder / "channel.txt", ["v(padp)", "v(padn)"])
    t, v = w["time"], w["v(padp)"] - w["v(padn)"]

    # bulk delay of the channel from its victim step, then offsets over one UI past it
    delay = bulk_delay(t, v, victim)
    offsets = delay + np.arange(CHANNEL_PHASES) * UI / CHANNEL_PHASES
    fits = phase_fits(t, v, victim, aggressor, offsets, CHANNEL_SETTLE, pre=2, post=12,
                      aggressor_lags=(-4, 12))
    result = worst_aggressor(fits, offsets)
    result["residual"] = max(f.residual for f in fits)
    return result


def bulk_delay(t, v, victim, search=(0.0, 3e-9), start=START):
    """Whole-UI delay from the transmitter to where the victim's pulse peaks:
    the lag of the largest cursor when the samples are taken at the bit boundary."""
    offsets = np.arange(int(search[0] / UI), int(search[1] / UI)) * UI
    index = np.arange(CHANNEL_SETTLE, victim.size)
    a = 2.0 * victim - 1.0
    score = []
    for offset in offsets:
        instants = start + index * UI + offset
        keep = instants <= t[-1]
        if not keep.any():
            score.append(0.0)
            continue
        y = np.interp(instants[keep], t, v)
        score.append(abs(np.mean(y * a[index[keep]])))
    if not score or max(score) == 0:
        raise ParamsError("the victim's bits do not reach the far end")
    return float(offsets[int(np.argmax(score))] - UI / 2)


# ---------------------------------------------------------------------------
# termination code (calibration rule of the logic, on a sweep of every code)

def termination_deck(cfg, codes=range(32)):
    lines = ["* termination against code, 1 mA differential test current",
             f".include {cfg['header']}", f".include {cfg['netlist']}",
             "Vcc vcc 0 {vcc}", "Vdd vdd 0 {vdd}", "Iref vcc iref 100u",
             "XBIAS iref vbn vtt vcc vdd 0 bias"]
    for code in codes:
        pins = " ".join("vdd" if bit else "0" for bit in bits_of(code, 5))
        lines.append(f"XT{code} pp{code} pn{code} vtt {pins} vcc vdd 0 term")
        lines.append(f"I{code} pn{code} pp{code} 1m")
    lines += [".options rshunt=1e9", ".control", "op"]
    lines += [f"print v(pp{code})-v(pn{code})" for code in codes]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_termination(text, codes=range(32)):
    values = re.findall(r"^v\(pp(\d+)\)-v\(pn\d+\)\s*=\s*([-+\d.eE]+)", text, re.M)
    ohms = {int(c): float(v) / 1e-3 for c, v in values}
    if sorted(ohms) != sorted(codes):
        raise ParamsError(f"termination sweep read {len(ohms)} of {len(codes)} codes")
    return ohms


def calibrated_code(ohms, target=100.0):
    """Where the logic's binary search stops, its comparator reading 1 while the
    resistance is above TARGET (a higher code gives a lower resistance)."""
    code = 0
    for bit in range(4, -1, -1):
        trial = code | (1 << bit)
        if ohms[trial] > target:
            code = trial
    if (code == 0 and ohms[0] <= target) or (code == 31 and ohms[31] > target):
        raise ParamsError(f"termination search ends at its clamp, code {code} "
                          f"({ohms[code]:.1f} ohm)")
    return code


def termination(cfg, folder, codes=range(32)):
    """Termination at CODES; with every code, also where the logic's search stops."""
    ohms = read_termination(spice.run(termination_deck(cfg, codes), folder, "term.sp"), codes)
    if len(ohms) < 32:
        return dict(sweep=ohms)
    code = calibrated_code(ohms)
    return dict(code=code, ohms=ohms[code], sweep=ohms)


# ---------------------------------------------------------------------------
# front end in PRBS operation (design review L13)

def code_sources(prefix, code, width, vdd):
    return [f"V{prefix}{i} {prefix}{i} 0 {bit * vdd:.4f}"
            for i, bit in enumerate(sign_magnitude(code, width))]


def slicer_row(name, inp, inn, ckp, ckn, code_prefix):
    pins = " ".join(f"{code_prefix}{i}" for i in range(9))
    return [f"X{name} {inp} {inn} {ckp} {ckn} {name}_qp {name}_qn {pins} 0 vbn vcc vdd 0 slicer",
            "* wire est, outputs left without the h1 mux", f"C{name}p {name}_qp 0 10f",
            f"C{name}n {name}_qn 0 10f"]


def front_circuit(cfg, victim, aggressor, delay, term, tstop):
    """The front end's deck without its analysis: transmitters, channel, pads, the
    slice's front end and both summers with their slicers."""
    vdd = cfg["vdd"]
    lines = ["* front end: transmitters, channel, pads, termination, CTLE, summers, slicer rows",
             f".include {cfg['header']}", f".include {cfg['netlist']}", f".include {CHANNEL}",
             transmitter("tx", "tx_s", "tx_n", victim, FRONT_START),
             "* ac input of the noise run",
             "Vtxac tx_p tx_s dc 0 ac 1",
             transmitter("ag", "ag_p", "ag_n", aggressor, FRONT_START + delay),
             "Xtx tx_p tx_n ag_p ag_n ch_tp ch_tn ch_ap ch_an 0 txside",
             "Xch ch_tp ch_tn ch_ap ch_an padp padn agr_p agr_n 0 channel",
             "Xag agr_p agr_n 0 farterm"]

    # CK8 as the lane feeds it
    cycles = int(tstop / (2 * UI)) + 2
    clock = pwl.nrz([1, 0] * cycles, UI, EDGE, SWING, -SWING, start=CLOCK_START, initial=0.0)
    lines += [differential("ck", "ck_ep", "ck_en", clock),
              "Rckp ck_ep ck_op 50", "Rckn ck_en ck_on 50",
              "Cckp ck_op ck8p 10p", "Cckn ck_on ck8n 10p"]

    lines += ["Vcc vcc 0 {vcc}", "Vdd vdd 0 {vdd}", "Iref vcc iref 100u"]
    lines += code_sources("tcode", term, 5, vdd)[:5]
    lines += code_sources("boost", BOOST, 3, vdd)[:3]
    lines += code_sources("thr_z", 0, 8, vdd)
    lines += code_sources("thr_x", ERROR_LOAD, 8, vdd)
    lines += code_sources("thr_park", 100, 8, vdd)
    lines += code_sources("tap_off", 0, 6, vdd)
    lines.append("Vmute mute 0 0")

    # front end as rx_slice has it
    lines += ["XBIAS iref vbn vtt vcc vdd 0 bias",
              "XPADP padp vcc 0 rxpad", "XPADN padn vcc 0 rxpad",
              "XTERM padp padn vtt " + " ".join(f"tcode{i}" for i in range(5)) + " vcc vdd 0 term",
              "XCTLE padp padn cp cn boost0 boost1 boost2 vbn vcc vdd 0 ctle"]

    # taps off; their inputs held at L2 by a follower, as the retime followers hold them
    taps = " ".join(f"tap_off{i}" for i in range(7))
    lines += ["Vdl1p dl1p 0 {vcc}", "Vdl1n dl1n 0 {vcc-0.3}",
              "Rdl1p dl1p dlp 100", "Rdl1n dl1n dln 100",
              "XFD dlp dln dp dn vbn vcc 0 emfol"]
    for name, outp, outn in (("SUME", "sep", "sen"), ("SUMO", "sop", "son")):
        lines.append(f"X{name} cp cn {outp} {outn} dp dn dp dn dp dn {taps} {taps} {taps} mute "
                     "vbn vcc vdd 0 summer")

    # slicer rows as in the slice: E samples on the falling ck8p, O on the rising
    lines.append("XCKA ck8p ck8n cksp cksn vbn vcc 0 clkbuf")
    lines += slicer_row("SEP", "sep", "sen", "cksp", "cksn", "thr_z")
    lines += slicer_row("SEN", "sep", "sen", "cksp", "cksn", "thr_z")
    lines += slicer_row("SEX", "sep", "sen", "cksp", "cksn", "thr_x")
    lines += slicer_row("SOP", "sop", "son", "cksn", "cksp", "thr_z")
    lines += slicer_row("SON", "sop", "son", "cksn", "cksp", "thr_z")
    if has_cell(cfg, "slicer_front"):
        pins = " ".join(f"thr_park{i}" for i in range(9))
        lines += ["* parked dummy: a bare slicer front",
                  f"XSOD sop son SOD_p SOD_n {pins} vbn vcc vdd 0 slicer_front"]
    else:
        lines += slicer_row("SOD", "sop", "son", "cksn", "cksp", "thr_park")
    lines.append(OPTIONS)
    return lines


# rshunt: the summers' DAC gate nodes stall the operating point without it; gminfactor:
# gmin stepping in steps of 100 over the fold that the latches' self-heating makes at slow
OPTIONS = (".options method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 maxord=2 rshunt=1e9 "
           "gminfactor=100")
FRONT_PROBES = ["v(sep)", "v(sen)", "v(sop)", "v(son)", "v(cksp)", "v(cksn)"]


def read_operating_point(path):
    """Node voltages that `print all` wrote; device-internal, branch and device
    parameter names are left out."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"the operating point wrote no {path.name}")
    values = {}
    for line in path.read_text().splitlines():
        m = re.match(r"^\s*([^\s=]+)\s*=\s*([-+\d.eE]+)\s*$", line)
        if m and not any(c in m.group(1) for c in "#:(@["):
            values[m.group(1)] = float(m.group(2))
    if len(values) < 20:
        raise ParamsError(f"{path.name} holds {len(values)} node voltages")
    return values


def operating_point(lines, folder, name, at_rest=(), part=()):
    """The default solver's operating point of LINES into NAME_op.txt; AT_REST as for
    held_transient. When it fails and PART names instances, the deck without them is
    solved first, and its point guides the whole deck's as nodesets."""
    control = [".control", "op", f"print all > {name}_op.txt", *at_rest, ".endc", ".end", ""]
    try:
        return spice.run("\n".join(lines + control), folder, f"{name}_op.sp")
    except spice.SpiceError as exc:
        if not part:
            raise
        first = (str(exc).splitlines()[1:] or [str(exc)])[0].strip()
        print(f"{name}: the operating point failed ({first}); solved again from the point "
              "of the deck without its part")
    kept = [line for line in lines if not line.startswith(tuple(part))]
    spice.run("\n".join(kept + [".control", "op", f"print all > {name}_part_op.txt", ".endc",
                                ".end", ""]), folder, f"{name}_part_op.sp")
    start = read_operating_point(Path(folder) / f"{name}_part_op.txt")
    pairs = [f"v({node})={value:.6g}" for node, value in start.items()]
    guide = [".nodeset " + "\n+ ".join(" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6))]
    return spice.run("\n".join(lines + guide + control), folder, f"{name}_guided_op.sp")


def held_transient(lines, folder, name, probes, tran, wrfile, at_rest=(), free=(), check=None,
                   part=()):
    """The operating point under the default solver, then the transient under KLU.
    Only PROBES are saved. AT_REST holds control lines for the operating point's run
    after the point (KLU breaks .noise); that run's output is returned. PART as for
    operating_point.

    The transient first solves its own initial point under KLU, which may print
    "singular matrix" on its way at slow before gmin stepping converges (tool notes);
    its first sample of every probe (or of those in CHECK) must then equal the default
    solver's point within START_MATCH. When that run fails or starts elsewhere, the transient runs again from
    the default solver's point held by .ic lines, except on nodes whose names start
    with FREE. Each hold costs KLU a search of every matrix column at every iteration
    of the initial point (notes/params-held-start.md)."""
    out = operating_point(lines, folder, name, at_rest, part)
    start = read_operating_point(Path(folder) / f"{name}_op.txt")
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
               "save " + " ".join(probes), "option klu", tran,
               f"wrdata {wrfile} " + " ".join(probes), ".endc", ".end", ""]
    try:
        spice.run("\n".join(lines + control), folder, f"{name}.sp", allow=("singular matrix",))
        start_matches(Path(folder) / wrfile, probes if check is None else check, start)
        return out
    except (spice.SpiceError, ParamsError) as exc:
        print(f"{name}: KLU's own initial point not used ({str(exc).splitlines()[0]}); "
              "held start")
    ic = [f".ic v({node})={value:.9g}" for node, value in start.items()
          if not node.startswith(tuple(free))]
    spice.run("\n".join(lines + ic + control), folder, f"{name}_held.sp")
    return out


# KLU's initial point against the default solver's, per probe
START_MATCH = 1e-4


def start_matches(path, probes, start):
    """The first sample of every probe `v(NODE)` in PATH equals the node in START."""
    w = spice.read_wrdata(path, probes)
    if w["time"][0] != 0:
        raise ParamsError(f"{path.name} does not start at time 0")
    for probe in probes:
        node = probe[2:-1]
        if node not in start:
            raise ParamsError(f"the operating point has no node {node}")
        if abs(w[probe][0] - start[node]) > START_MATCH:
            raise ParamsError(f"{probe} starts at {w[probe][0]:.6f} V, the default solver's "
                              f"point is {start[node]:.6f} V")


# Transmitters, channel and the clock's source network stay free in the held initial
# point, which is slow at slow with them held (notes/params-held-start.md).
BENCH_NODES = ("xtx.", "xch.", "xag.", "tx_", "ag_", "agr_", "ch_", "ck_")


def front_end(cfg, folder, delay, term, bits=FRONT_BITS, tmax=FRONT_TMAX):
    """PRBS7 through the front end with the aggressor DELAY late; pulses fitted at
    PHASES instants a UI over one UI around the pulse's peak, at both summers.

    The instants are whole sixteenths of a UI from the transmitter's first bit. An
    instant S sixteenths after symbol n's bit is the model's phase S mod 16 of symbol
    n + S // 16, so every fit's lags are moved to count from that symbol."""
    victim = prbs.prbs7(bits, seed=PRBS_SEED)
    aggressor = prbs.prbs(AGGRESSOR_ORDER, bits, seed=AGGRESSOR_SEED)
    tstop = FRONT_START + bits * UI
    lines = front_circuit(cfg, victim, aggressor, delay, term, tstop)
    low, high = NOISE_BAND
    at_rest = [f"noise v(sep,sen) vtxac dec 20 {low:.3e} {high:.3e}", "setplot noise2",
               "print onoise_total"]
    out = held_transient(lines, folder, "front", FRONT_PROBES,
                         f"tran 1p {tstop:.4e} 0 {tmax:.3e}", "front.txt", at_rest,
                         BENCH_NODES)
    w = spice.read_wrdata(Path(folder) / "front.txt", FRONT_PROBES)
    result = fit_front(w, victim, aggressor)
    result["at_rest"] = out
    result["summer_e"] = {name: w[name] for name in ("time", *ERROR_INPUTS)}
    return result


def fit_front(w, victim, aggressor):
    t = w["time"]
    summers = {"even": w["v(sep)"] - w["v(sen)"], "odd": w["v(sop)"] - w["v(son)"]}
    settled = t > FRONT_START + FRONT_SETTLE * UI
    if settled.sum() < 2:
        raise ParamsError("the front-end run ends before its settling time")
    common = {name: float(np.mean((w[f"v(s{name[0]}p)"] + w[f"v(s{name[0]}n)"])[settled] / 2))
              for name in summers}

    first = int(round(bulk_delay(t, summers["even"], victim, start=FRONT_START)
                      / (UI / PHASES)))
    sixteenths = first + np.arange(PHASES)
    offsets = sixteenths * UI / PHASES
    shifts = [int(s // PHASES) - first // PHASES for s in sixteenths]
    result = dict(first=first, common=common, summers={})
    for name, v in summers.items():
        result["summers"][name] = phase_fits(t, v, victim, aggressor, offsets, FRONT_SETTLE,
                                             shifts=shifts, start=FRONT_START)
    return result


def model_tables(first, fits):
    """Pulse tables as the model indexes them: TABLE[lag][phase], lags counted from
    the symbol whose reference instant precedes the sample."""
    victim, crosstalk = {}, {}
    for j, f in enumerate(fits):
        total = first + j
        phase, shift = total % PHASES, total // PHASES
        for source, table in ((f.victim, victim), (f.aggressor, crosstalk)):
            for lag, value in source.items():
                table.setdefault(lag + shift, [None] * PHASES)[phase] = value
    for table in (victim, crosstalk):
        for lag, row in table.items():
            if any(v is None for v in row):
                raise ParamsError(f"lag {lag} is not fitted at every phase")
    return victim, crosstalk


# .noise of the front end at rest, at summer E, in the front-end run's operating point
NOISE_BAND = (1e7, 4e10)


def read_noise(text):
    found = spice.figures(text)
    if "onoise_total" not in found:
        raise ParamsError("the .noise run printed no onoise_total")
    if not 0 < found["onoise_total"] < 1:
        raise ParamsError(f"the front end's noise reads {found['onoise_total']:g} V rms")
    return found["onoise_total"]


# ---------------------------------------------------------------------------
# error slicer's trip under the front-end run's pattern

# The error slicer runs in a deck of its own on summer E and the slicers' clock as the
# front-end run recorded them, each through its driver's output resistance. Its codes
# are placed after the front-end run, where the DC curve reads summer E's level h0 plus
# ERROR_ABOVE, so that it decides mostly zeros as in the lane. Its latch then runs its
# zero side warmer and trips above its DC curve (notes/error-slicer-memory.md). At typ
# this gives codes 136 to 144, among the 134 to 149 that the logic trained at the four
# locked corners. Fixed codes 136 to 144 left the trip above every sample at slow_cold_rcnarrow
# (notes/params-crossed-corners.md).
ERROR_ABOVE = 19e-3
# The summer's samples gather in clusters, and at fast one code left no sample near the
# trip, so the code cycles through five, each held for four of the slicer's decisions
# and changed just after its closing edge. Steps of 4 codes left a gap of 17 mV around
# the trip at typ.
ERROR_STEPS = (-4, -2, 0, 2, 4)
ERROR_HOLD = 8 * UI
ERROR_CHANGE = 30e-12     # after the source clock's closing edge
ERROR_LEAST = 3           # ones and zeros each, for a trip
# The slicer keeps 2 to 9 mV of its last decision (notes/error-slicer-memory.md), and
# the run's 54 samples leave gaps of up to 9 mV around the trip.
ERROR_BRACKET = 12e-3     # widest gap around the trip, six codes
ERROR_LOAD = 140          # the front-end run's error slicer, a load only
ERROR_INPUTS = ("v(sep)", "v(sen)", "v(cksp)", "v(cksn)")
ERROR_PROBES = [*ERROR_INPUTS, "v(sex_qp)", "v(sex_qn)"]
SUMMER_SOURCE = 160       # ohm per side, the summer's load
CLOCK_SOURCE = 30         # ohm per side, the clock buffer's follower at 1 mA


def error_codes(curve, level, above=ERROR_ABOVE, steps=ERROR_STEPS):
    """Codes around the one whose DC threshold on CURVE lies nearest LEVEL + ABOVE."""
    known = np.array(sorted(curve))
    volts = np.array([curve[c] for c in known])
    if not np.isfinite(level) or (np.diff(volts) <= 0).any():
        raise ParamsError("no summer level, or a threshold curve that does not rise, "
                          "so no codes for the error slicer")
    fine = np.arange(known[0], known[-1] + 1)
    centre = int(fine[np.argmin(np.abs(np.interp(fine, known, volts) - level - above))])
    codes = tuple(centre + step for step in steps)
    if codes[0] < known[0] or codes[-1] > known[-1]:
        raise ParamsError(f"the error slicer's codes {codes[0]} to {codes[-1]} for a level "
                          f"of {level * 1e3:.1f} mV lie outside the threshold curve "
                          f"({known[0]} to {known[-1]})")
    return codes


def error_code_schedule(tstop, codes):
    """Times at which the error slicer's code changes, from time 0, and the codes."""
    count = int(np.ceil(tstop / ERROR_HOLD)) + 1
    times = np.concatenate(([0.0], CLOCK_START + UI + ERROR_CHANGE + ERROR_HOLD * np.arange(count)))
    return times, np.array([codes[k % len(codes)] for k in range(count + 1)])


def error_code_sources(vdd, tstop, codes):
    """The error slicer's code pins, stepping on the schedule."""
    times, steps = error_code_schedule(tstop, codes)
    lines = []
    for i in range(9):
        levels = [sign_magnitude(c, 8)[i] * vdd for c in steps]
        points = [(0.0, levels[0])]
        for change, before, after in zip(times[1:], levels[:-1], levels[1:]):
            points += [(change - EDGE / 2, before), (change + EDGE / 2, after)]
        lines.append(bench_source(f"Bthr_x{i}", f"thr_x{i}", "0", points))
    return lines


def error_slicer_deck(cfg, recorded, codes):
    """The error slicer alone on RECORDED summer E and slicer clock, at CODES."""
    t = np.asarray(recorded["time"], float)
    tstop = float(t[-1])
    # the title leaves out the word that the runner takes for a failure
    lines = ["* slicer X on the front-end run's summer E and clock",
             f".include {cfg['header']}", f".include {cfg['netlist']}",
             "Vcc vcc 0 {vcc}", "Vdd vdd 0 {vdd}", "Iref vcc iref 100u",
             "XBIAS iref vbn vtt vcc vdd 0 bias"]
    for node, ohms in (("sep", SUMMER_SOURCE), ("sen", SUMMER_SOURCE),
                       ("cksp", CLOCK_SOURCE), ("cksn", CLOCK_SOURCE)):
        lines += [pwl.source_line(f"V{node}", f"{node}_s", "0",
                                  np.column_stack((t, recorded[f"v({node})"]))),
                  f"R{node} {node}_s {node} {ohms}"]
    lines += error_code_sources(cfg["vdd"], tstop, codes)
    lines += slicer_row("SEX", "sep", "sen", "cksp", "cksn", "thr_x")
    lines += [OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "save " + " ".join(ERROR_PROBES), f"tran 1p {tstop:.4e} 0 {FRONT_TMAX:.3e}",
              "wrdata error_slicer.txt " + " ".join(ERROR_PROBES), ".endc", ".end", ""]
    return "\n".join(lines)


def error_slicer_run(cfg, folder, recorded, codes):
    """The error slicer's input, clock and output from its own deck, for error_shift."""
    spice.run(error_slicer_deck(cfg, recorded, codes), folder, "error_slicer.sp")
    w = spice.read_wrdata(Path(folder) / "error_slicer.txt", ERROR_PROBES)
    return dict(t=w["time"], summer=w["v(sep)"] - w["v(sen)"], clock=w["v(cksp)"] - w["v(cksn)"],
                output=w["v(sex_qp)"] - w["v(sex_qn)"], start=FRONT_START + FRONT_SETTLE * UI,
                codes=error_code_schedule(float(w["time"][-1]), codes))


def error_decisions(run, aperture):
    """Summer E at each of the error slicer's sampling instants after the run's START
    (its clock's closing edge plus APERTURE), the slicer's decision at the end of its
    hold, 3 ps before the next opening edge, and its code at the closing edge."""
    t, summer, output = run["t"], run["summer"], run["output"]
    if t.size < 2 or not (np.isfinite(summer).all() and np.isfinite(output).all()):
        raise ParamsError("the error slicer's waveforms are empty or hold a NaN")
    closing = timing.crossings(t, run["clock"], 0.0, rising=False)
    opening = timing.crossings(t, run["clock"], 0.0, rising=True)
    samples, decided, at = [], [], []
    for edge in closing[closing > run["start"]]:
        later = opening[opening > edge]
        if later.size == 0 or edge + aperture > t[-1]:
            break
        samples.append(np.interp(edge + aperture, t, summer))
        decided.append(np.interp(later[0] - 3e-12, t, output) > 0)
        at.append(edge)
    times, codes = run["codes"]
    code = np.asarray(codes)[np.searchsorted(times, at, side="right") - 1]
    return np.array(samples), np.array(decided, dtype=bool), code


def slicer_trip(samples, decided, least=ERROR_LEAST):
    """The threshold that explains the most decisions: fewest mismatches, then the
    middle of the span of such thresholds. Returns the trip, the samples on either side
    of that span and the mismatches."""
    samples = np.asarray(samples, float)
    decided = np.asarray(decided, bool)
    if samples.ndim != 1 or samples.shape != decided.shape or not np.isfinite(samples).all():
        raise ParamsError("the error slicer's samples are uneven or hold a NaN")
    ones = int(decided.sum())
    if min(ones, decided.size - ones) < least:
        raise ParamsError(f"the error slicer decided {ones} ones and {decided.size - ones} "
                          f"zeros, fewer than {least} of each")
    order = np.argsort(samples)
    y, d = samples[order], decided[order]
    # threshold i lies between y[i - 1] and y[i]
    ones_below = np.concatenate(([0], np.cumsum(d)))
    zeros_above = (d.size - ones) - np.concatenate(([0], np.cumsum(~d)))
    wrong = ones_below + zeros_above
    best = np.flatnonzero(wrong == wrong.min())
    first, last = best[0], best[-1]
    if first == 0 or last == y.size:
        raise ParamsError("the error slicer's decisions fit a threshold outside its samples")
    low, high = float(y[first - 1]), float(y[last])
    return dict(trip=(low + high) / 2, low=low, high=high, mismatches=int(wrong.min()),
                ones=ones, samples=int(decided.size))


def error_shift(run, aperture, curve):
    """The error slicer's trip in the front-end run above its DC threshold: each sample
    less the threshold of its code on CURVE (code to volts, interpolated as the model
    does), and the trip of those margins."""
    samples, decided, code = error_decisions(run, aperture)
    known = sorted(curve)
    if code.size and not (known[0] <= code.min() and code.max() <= known[-1]):
        raise ParamsError(f"codes {code.min()} to {code.max()} lie outside the threshold curve")
    dc = np.interp(code, known, [curve[c] for c in known])
    trip = slicer_trip(samples - dc, decided)
    if trip["high"] - trip["low"] > ERROR_BRACKET:
        raise ParamsError(f"no margin lies between {trip['low'] * 1e3:.1f} and "
                          f"{trip['high'] * 1e3:.1f} mV, so the trip is not found to "
                          f"{ERROR_BRACKET * 1e3:.0f} mV")
    trip["shift"] = trip["trip"]
    return trip


def lane_module():
    """benches/lane.py, for the slicers' aperture; it imports this module."""
    if str(ROOT / "benches") not in sys.path:
        sys.path.insert(0, str(ROOT / "benches"))
    import lane
    return lane


# ---------------------------------------------------------------------------
# path latency: a decision of slicer pair E to the tree's word that carries it

LEVEL_FILES = ("spec_pair", "demux12", "demux14", "div2", "cmos_clocks", "cmos_branch",
               "cmos_load", "cmos_tree_lane")
RAMPED = ("vdd_c2c", "vdd_branch", "vdd_div", "vdd_load")
SUPPLY_RAMP = (0.1e-9, 0.4e-9)     # the lane's power-up
RESET_AT = 0.7e-9                  # the lane's divider reset release
LATENCY_CLOCK = 0.2e-9             # first CK8 edge
LATENCY_DATA_SWING = 0.12          # per side at the slicers, about the summer's h0
LATENCY_DATA_EDGE = 25e-12
# The first rising ck250 comes 4.2 ns after the release at typ and 4.8 ns at cold
# (notes/lane-cmos-words-span.md); its word is read 0.6 ns later.
LATENCY_STOP = 6.6e-9
LATENCY_WORD_READ = 0.6e-9
LATENCY_WORD_LAST = 2              # the k-th word after release ends at launch 8 k + 2
# The first launch after the release carries a bit that the held dividers left, so the
# line's bits are placed from one launch later still.
LATENCY_SKIP = 2
LATENCY_PROBES = ["v(l0p)", "v(l0n)", "v(c2qp)", "v(c2qn)", "v(ck250)"] + \
    [f"v(q{k})" for k in range(8)]
# The 1:4's latches stand still under the reset and may start in either state, which the
# launches before the line's placed bits absorb; the reset fixes the dividers.
LATENCY_CHECK = ["v(c2qp)", "v(c2qn)", "v(ck250)"]
# At fast_hot_high gmin and source stepping fail with the HBT dividers in the deck, and
# without them and what hangs on them the point converges; that point then guides the
# whole deck's (notes/params-crossed-corners.md).
LATENCY_PART = ("XD4 ", "XD2 ", "XD1 ", "XMR", "XDME ", "XDMO ", "XEF", "XC0 ", "XCK ",
                "XTREE ", "XLN", "XLP")


def latency_circuit(cfg, bits, decided_at):
    """Slicer pair E behind the slice's clock buffer, its retime, the HBT dividers with the
    lane's reset, the even 1:4, line 0 and the 1 GHz clock into CMOS and the tree's
    carried branch. BITS reach the pair as 2 UI levels centred on DECIDED_AT, its
    decision instants."""
    vdd = cfg["vdd"]
    lines = ["* path latency: slicer pair E to the tree's word, line 0 carried",
             f".include {cfg['header']}", f".include {cfg['netlist']}"]
    lines += [f".include {ROOT / 'cells/levels' / name}.spice" for name in LEVEL_FILES]
    cycles = int(LATENCY_STOP / (2 * UI)) + 2
    clock = pwl.nrz([1, 0] * cycles, UI, EDGE, SWING, -SWING, start=LATENCY_CLOCK, initial=0.0)
    lines += [differential("ck", "ck_ep", "ck_en", clock),
              "Rckp ck_ep ck_op 50", "Rckn ck_en ck_on 50",
              "Cckp ck_op ck8p 10p", "Cckn ck_on ck8n 10p"]
    lines += ["Vcc vcc 0 {vcc}", "Vdd vdd 0 {vdd}", "Iref vcc iref 100u",
              "XBIAS iref vbn vtt vcc vdd 0 bias"]
    for name in RAMPED:
        lines.append(f"V{name} {name} 0 PWL(0 0 {SUPPLY_RAMP[0]:.4e} 0 {SUPPLY_RAMP[1]:.4e} {vdd})")
    lines += [f"Vreset reset_source 0 PWL(0 {vdd} {RESET_AT:.4e} {vdd} {RESET_AT + 50e-12:.4e} 0)",
              "Rreset reset_source reset 1k"]

    # data at summer E's output: 2 UI levels that change midway between decisions
    times = [0.0] + [t + UI for t in decided_at[:-1]]
    levels = [LATENCY_DATA_SWING * (2 * int(b) - 1) for b in bits]
    points = [(0.0, levels[0])]
    for change, before, after in zip(times[1:], levels[:-1], levels[1:]):
        points += [(change - LATENCY_DATA_EDGE / 2, before), (change + LATENCY_DATA_EDGE / 2, after)]
    lines += ["Vcm dcm 0 {vcc-0.3}",
              bench_source("Bdp", "dsp", "dcm", points),
              bench_source("Bdn", "dsn", "dcm", [(t, -v) for t, v in points]),
              f"Rdp dsp sep {SUMMER_SOURCE}", f"Rdn dsn sen {SUMMER_SOURCE}"]

    # clock buffers, the pair and its retime; the select held, both thresholds at 0
    lines += code_sources("thr_z", 0, 8, vdd)
    zero = " ".join(f"thr_z{i}" for i in range(9))
    lines += ["XCKA ck8p ck8n cksp cksn vbn vcc 0 clkbuf",
              "XCKB ck8p ck8n ckbp ckbn vbn vcc 0 clkbuf rterm=5k",
              "Vselp selp 0 {vcc-0.85}", "Vseln seln 0 {vcc-1.15}",
              f"XPE sep sen cksp cksn selp seln {zero} {zero} rep ren rfp rfn vbn vcc vdd 0 spec_pair",
              "* the other latches on both clock buffers",
              "Vl1h l1h 0 {vcc}", "Vl1l l1l 0 {vcc-0.3}"]
    # pair O's slicers and retime, the error slicer and its retime, the four tap latches
    loads = ([("cksn", "cksp", "1.2m")] * 2 + [("cksp", "cksn", "1.2m")] * 2
             + [("cksn", "cksp", "0.6m")] + [("ckbp", "ckbn", "0.6m"), ("ckbn", "ckbp", "0.6m")] * 2)
    for k, (plus, minus, tail) in enumerate(loads):
        lines.append(f"XL{k} l1h l1l {plus} {minus} lq{k}p lq{k}n vbn vcc 0 cml_latch itail={tail}")

    # dividers under the lane's reset, as rx_slice has them
    lines += ["XD4 ckbp ckbn c4p c4n c4qp c4qn rst vbn vcc 0 div2 itail=1.2m",
              "XD2 c4p c4n c2p c2n c2qp c2qn rst vbn vcc 0 div2 itail=0.6m iefi=0.2m iefq=0.6m",
              "XD1 c2p c2n c1p c1n c1qp c1qn rst vbn vcc 0 div2_l1 itail=0.4m",
              "XMR1 rstb reset 0 0 sg13_lv_nmos w=0.5u l=0.13u",
              "XMR2 rstb reset vdd vdd sg13_lv_pmos w=1u l=0.13u",
              "XMR3 rst rstb 0 0 sg13_lv_nmos w=1u l=0.13u",
              "XMR4 rst rstb vdd vdd sg13_lv_pmos w=2u l=0.13u",
              "XDME rep ren c4p c4n c2qp c2qn l0p l0n l1p l1n l2p l2n l3p l3n vbn vcc 0 demux14",
              "* the odd 1:4 and the error decimation as the dividers' other loads",
              "XDMO l1h l1l c4qp c4qn c2qp c2qn m0p m0n m1p m1n m2p m2n m3p m3n vbn vcc 0 demux14",
              "XEF1 l1h l1l c2qn c2qp xf1p xf1n vbn vcc 0 cml_latch itail=0.4m",
              "XEF2 xf1p xf1n c2qp c2qn erp ern vbn vcc 0 cml_latch itail=0.4m",
              "XC0 l0p l0n cm0 cm0b vbn vcc vdd_c2c 0 cml2cmos",
              "XCK c1qp c1qn ck1c ck1cb vbn vcc vdd_c2c 0 cml2cmos",
              "XTREE cm0 0 0 0 0 0 0 0 0 ck1c ck1cb q0 q1 q2 q3 q4 q5 q6 q7 ck250 rst "
              "vdd_branch vdd_div vdd_load 0 cmos_tree_lane",
              "* the logic's inputs, as the lane loads them"]
    for k in range(8):
        lines += [f"XLN{k} 0 q{k} 0 0 sg13_lv_nmos w=0.42u l=0.13u",
                  f"XLP{k} vdd q{k} vdd vdd sg13_lv_pmos w=0.64u l=0.13u", f"CLW{k} q{k} 0 10f"]
    lines += ["XLNC 0 ck250 0 0 sg13_lv_nmos w=1.2u l=0.13u",
              "XLPC vdd ck250 vdd vdd sg13_lv_pmos w=1.8u l=0.13u", "CLWC ck250 0 30f",
              "* wire est",
              "CW1 sep 0 10f", "CW2 sen 0 10f", "CW3 cksp 0 30f", "CW4 cksn 0 30f",
              "CW5 ckbp 0 30f", "CW6 ckbn 0 30f", "CW7 vbn 0 30f", "CW8 rep 0 10f", "CW9 ren 0 10f",
              "CW10 l0p 0 10f", "CW11 l0n 0 10f", "CW12 cm0 0 10f", "CW13 ck1c 0 10f",
              "CW14 rst 0 30f", "CW15 rstb 0 5f", "CW16 c1qp 0 10f", "CW17 c1qn 0 10f",
              OPTIONS]
    return lines


def word_latency(t, w, decided_at, bits, vdd, release=RESET_AT):
    """Line 0's launches and their decisions, then the first rising ck250 after RELEASE
    whose word is read before the run ends: the instant from the decision that its q7
    carries to that edge, plus the seven line bits of 8 UI before q7 that q0 carries.
    Returns the latency of q0's decision, the decision index of q7 and the bits checked."""
    launches = timing.crossings(t, w["v(c2qp)"] - w["v(c2qn)"], 0.0, rising=True)
    launches = launches[launches > release]
    inside = launches + 0.5e-9 < t[-1]
    if inside.sum() < 6:
        raise ParamsError(f"{int(inside.sum())} launches of line 0 after the release, too few")
    line = np.interp(launches[inside] + 0.25e-9, t, w["v(l0p)"] - w["v(l0n)"]) > 0
    # line 0 launch i carries decision first + 4 i of the pair (every fourth of its own)
    bits = np.asarray(bits, dtype=bool)
    later = line[LATENCY_SKIP:]
    fits = [j - 4 * LATENCY_SKIP for j in range(4 * LATENCY_SKIP, bits.size - 4 * (later.size - 1))
            if (bits[j + 4 * np.arange(later.size)] == later).all()]
    if len(fits) != 1:
        raise ParamsError(f"line 0's {later.size} bits from launch {LATENCY_SKIP} on fit "
                          f"{len(fits)} places in the pair's decisions, not one")
    first = fits[0]
    ck250 = timing.crossings(t, w["v(ck250)"], vdd / 2, rising=True)
    ck250 = ck250[(ck250 > release) & (ck250 + LATENCY_WORD_READ < t[-1])]
    if ck250.size == 0:
        raise ParamsError("no rising ck250 after the release is read before the run ends")
    edge = ck250[0]
    # that word ends at the release's launch WORD_LAST; its q5 to q7 must hold launches 0 to 2
    word = [np.interp(edge + LATENCY_WORD_READ, t, w[f"v(q{k})"]) > vdd / 2 for k in range(8)]
    last = LATENCY_WORD_LAST
    held = [bool(line[last - 7 + k]) for k in range(8) if last - 7 + k >= 0]
    if [bool(b) for b in word[8 - len(held):]] != held:
        raise ParamsError(f"the word at {edge * 1e9:.2f} ns ends in {word[8 - len(held):]}, "
                          f"not line 0's launches 0 to {last}: {held}")
    q7 = first + 4 * last
    latency = edge - decided_at[q7] + 7 * 8 * UI
    return latency, q7, len(held)


def path_latency(cfg, folder, timing, tmax=FRONT_TMAX):
    """Latency on transistors from a decision of pair E to the rising ck250 of the word that
    carries it, for the earliest bit of line 0 in the word; TIMING holds the slicers'
    clock buffer delay and aperture."""
    cycles = int(LATENCY_STOP / (2 * UI))
    closing = LATENCY_CLOCK + UI + 2 * UI * np.arange(cycles)
    decided_at = closing + timing["clock_delay"] + timing["aperture"]
    bits = prbs.prbs7(decided_at.size, seed=PRBS_SEED)
    lines = latency_circuit(cfg, bits, decided_at)
    held_transient(lines, folder, "latency", LATENCY_PROBES,
                   f"tran 1p {LATENCY_STOP:.4e} 0 {tmax:.3e}", "latency.txt", free=BENCH_NODES,
                   check=LATENCY_CHECK, part=LATENCY_PART)
    w = spice.read_wrdata(Path(folder) / "latency.txt", LATENCY_PROBES)
    return word_latency(w["time"], w, decided_at, bits, cfg["vdd"])


# ---------------------------------------------------------------------------
# slicer threshold against code (DC sweeps of the slicer front)

def has_cell(cfg, name):
    return re.search(rf"^\s*\.subckt\s+{name}\s", cfg["netlist"].read_text(), re.M | re.I) is not None


def threshold_codes():
    """Every code over the offset trim range, then steps out to the error slicer's
    full scale with both sides of each carry of the upper bits."""
    outer = [24, 32, 40, 48, 63, 64, 80, 96, 100, 112, 127, 128, 150, 160, 191, 192, 200]
    return sorted(set(range(-20, 21)) | set(outer) | {-c for c in outer})


# The step runs from 1.72 mV per code at fast to about 2.3 at cold, so the first pass
# looks within 90 mV of 2.1 mV per code at a few codes; the second brackets every code
# 30 mV wide around the first pass's curve, which is as fine as the first pass's grid.
THRESHOLD_SLOPE = 2.1e-3
THRESHOLD_POINTS = (-0.09, -0.06, -0.03, 0.0, 0.03, 0.06, 0.09)
THRESHOLD_COARSE = (-200, -128, -64, 0, 64, 128, 200)
THRESHOLD_BRACKET = (-0.015, 0.015)


def threshold_deck(cfg, codes, common, centres, points):
    """One slicer front in one DC sweep of a step count: each code of CODES in turn
    (an index, the code pins decoded from it), the input at each of POINTS around the
    code's CENTRES (volts)."""
    if len(codes) != len(centres):
        raise ParamsError("threshold sweep: one centre per code")
    lines = ["* slicer front: threshold against code",
             f".include {cfg['header']}", f".include {cfg['netlist']}",
             "Vcc vcc 0 {vcc}", "Vdd vdd 0 {vdd}", "Iref vcc iref 100u",
             "XBIAS iref vbn vtt vcc vdd 0 bias",
             "* code index and input point from the swept step"]
    # A nested sweep starts each outer step from the junction start, which at slow
    # falls back to gmin stepping (notes/params-threshold-slow.md); one sweep starts
    # every point from the one before, code steps included where Newton holds.
    steps = [(k, j) for k in range(len(codes)) for j in range(len(points))]
    lines += ["Vstep step 0 dc 0",
              "Bindex index 0 V = pwl(v(step), "
              + ", ".join(f"{n}, {k}" for n, (k, j) in enumerate(steps)) + ")",
              "Bsweep sweep 0 V = pwl(v(step), "
              + ", ".join(f"{n}, {points[j]:.6g}" for n, (k, j) in enumerate(steps)) + ")"]
    index = ", ".join(f"{k}, {c}" for k, c in enumerate(codes))
    lines.append(f"Bcode code 0 V = pwl(v(index), {index})")
    centre = ", ".join(f"{k}, {c:.6g}" for k, c in enumerate(centres))
    lines.append(f"Bcentre centre 0 V = pwl(v(index), {centre})")
    words = [sign_magnitude(c, 8) for c in codes]
    for i in range(9):
        table = ", ".join(f"{k}, {w[i]}" for k, w in enumerate(words))
        lines.append(f"Bthr{i} thr{i} 0 V = {{vdd}} * pwl(v(index), {table})")
    lines += ["* input around the expected threshold, 50 ohm per side",
              f"Vcm cm 0 {common:.4f}",
              "Bip ip_s cm V = v(centre) / 2 + v(sweep) / 2",
              "Bin in_s cm V = -v(centre) / 2 - v(sweep) / 2",
              "Rip ip_s inp 50", "Rin in_s inn 50"]
    pins = " ".join(f"thr{i}" for i in range(9))
    if has_cell(cfg, "slicer_front"):
        lines += [f"XS inp inn outp outn {pins} vbn vcc vdd 0 slicer_front",
                  "XL outp outn ckp ckn qp qn vbn vcc 0 cml_latch itail=1.5m"]
        out = "v(outp)-v(outn)"
    else:
        lines.append(f"XS inp inn ckp ckn qp qn {pins} 0 vbn vcc vdd 0 slicer")
        out = "v(xs.ap)-v(xs.an)"
    lines += ["* latch held transparent at L2 levels",
              "Vkp kp_s 0 {vcc}", "Vkn kn_s 0 {vcc-0.3}", "Rkp kp_s kp 100", "Rkn kn_s kn 100",
              "XFK kp kn ckp ckn vbn vcc 0 emfol",
              ".options rshunt=1e9 gminfactor=100", ".control", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=7",
              f"dc vstep 0 {len(steps) - 1} 1",
              "let input = v(inp)-v(inn)", f"let output = {out}", "let level = v(code)",
              "wrdata thresholds.txt level input output",
              ".endc", ".end", ""]
    return "\n".join(lines)


def coarse_thresholds(measure, coarse):
    """The coarse codes' thresholds, looked for along the expected slope and then, when
    a code does not cross there, along the opposite one: a DAC whose sign is inverted
    must be measured as it is, so that the logic meets it on the model."""
    failures = []
    for sign in (1.0, -1.0):
        try:
            return measure([sign * THRESHOLD_SLOPE * c for c in coarse], sign)
        except ParamsError as error:
            failures.append(str(error))
    raise ParamsError("no threshold along either slope: " + "; ".join(failures))


def threshold_curve(cfg, folder, common):
    """Every code's threshold in two passes: the coarse codes over a wide window, then
    every code over a narrow one around the coarse curve."""
    coarse = list(THRESHOLD_COARSE)

    def measure(centres, sign):
        run = folder / ("coarse" if sign > 0 else "coarse_inverted")
        spice.run(threshold_deck(cfg, coarse, common, centres, THRESHOLD_POINTS), run, "threshold.sp",
                  hspice=False)
        return read_thresholds(run / "thresholds.txt", coarse, len(THRESHOLD_POINTS))

    found = coarse_thresholds(measure, coarse)
    codes = threshold_codes()
    centres = np.interp(codes, coarse, [found[c] for c in coarse])
    spice.run(threshold_deck(cfg, codes, common, list(centres), THRESHOLD_BRACKET),
              folder / "fine", "threshold.sp", hspice=False)
    return read_thresholds(folder / "fine" / "thresholds.txt", codes, len(THRESHOLD_BRACKET))


def read_thresholds(path, codes, points):
    """Threshold of every code: the input where the front's output crosses zero."""
    w = spice.read_wrdata(path, ["level", "input", "output"])
    rows = len(codes)
    if w["level"].size != rows * points:
        raise ParamsError(f"{path}: {w['level'].size} points, expected {rows} rows of {points}")
    level = w["level"].reshape(rows, points)
    x = w["input"].reshape(rows, points)
    y = w["output"].reshape(rows, points)
    curve = {}
    for row, code in enumerate(codes):
        if np.any(np.abs(level[row] - code) > 1e-6):
            raise ParamsError(f"{path}: row {row} is not code {code}")
        found = crossing(x[row], y[row])
        if found is None:
            raise ParamsError(f"code {code}: the front's output does not cross zero within "
                              f"{x[row][0] * 1e3:.1f} to {x[row][-1] * 1e3:.1f} mV")
        curve[code] = found
    return curve

# ---------------------------------------------------------------------------
# summer tail taps: step against code, code-write and input settling

def summer_line(name, outp, outn, d, codes, mute="0"):
    """A summer instance; D names the tap input pairs, CODES the three tap code pin prefixes."""
    pins = " ".join(" ".join(f"{c}{i}" for i in range(7)) for c in codes)
    return (f"X{name} inp inn {outp} {outn} {d[0]}p {d[0]}n {d[1]}p {d[1]}n {d[2]}p {d[2]}n "
            f"{pins} {mute} vbn vcc vdd 0 summer")


def tap_curve_deck(cfg, codes, steps=1):
    """One summer per code, all three taps at that code. A swept index flips the tap
    inputs one at a time: 0 all ones, 1 tap 2's input low, 2 tap 3's, 3 tap 4's."""
    vdd = cfg["vdd"]
    lines = ["* summer tail taps: step against code",
             f".include {cfg['header']}", f".include {cfg['netlist']}",
             "Vcc vcc 0 {vcc}", "Vdd vdd 0 {vdd}", "Iref vcc iref 100u",
             "XBIAS iref vbn vtt vcc vdd 0 bias",
             "* main input at the CTLE's output common mode, 50 ohm per side",
             "Vin in_s 0 {vcc-0.3}", "Rip in_s inp 50", "Rin in_s inn 50",
             "Vindex index 0 dc 0"]
    # tap inputs: L1 levels from 100 ohm into a follower, as the retime followers drive them
    for k, tap in enumerate((2, 3, 4)):
        low = ", ".join(f"{i}, {0 if i == k + 1 else 1}" for i in range(4))
        lines += [f"Bd{tap}p d{tap}p_s 0 V = {{vcc}} - 0.3 + 0.3 * pwl(v(index), {low})",
                  f"Bd{tap}n d{tap}n_s 0 V = {{vcc}} - 0.3 * pwl(v(index), {low})",
                  f"Rd{tap}p d{tap}p_s d{tap}p_l 100", f"Rd{tap}n d{tap}n_s d{tap}n_l 100",
                  f"XFD{tap} d{tap}p_l d{tap}n_l d{tap}p d{tap}n vbn vcc 0 emfol"]
    lines.append("Vmute mute 0 0")
    probes = []
    for j, code in enumerate(codes):
        prefix = f"c{j}_"
        lines += code_sources(prefix, code, 6, vdd)
        lines.append(summer_line(f"S{j}", f"o{j}p", f"o{j}n", ("d2", "d3", "d4"),
                                 (prefix, prefix, prefix), "mute"))
        probes.append(f"v(o{j}p)-v(o{j}n)")
    # muted summer, taps off: the offset that the slicer trim sees
    lines += code_sources("cm_", 0, 6, vdd)
    lines += ["Vmuted muted 0 {vdd}",
              summer_line("SM", "omp", "omn", ("d2", "d3", "d4"), ("cm_", "cm_", "cm_"), "muted")]
    lines += [".options rshunt=1e9 gminfactor=100", ".control", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=7", f"dc vindex 0 3 {1 / steps:g}"]
    lines += [f"let out{j} = {p}" for j, p in enumerate(probes)]
    lines += ["let muted = v(omp)-v(omn)",
              "wrdata taps.txt " + " ".join(f"out{j}" for j in range(len(codes))) + " muted",
              ".endc", ".end", ""]
    return "\n".join(lines)


def tap_steps(corner):
    return TAP_STEPS.get(corner, 1)


def read_tap_curve(path, codes, steps=1):
    """Each tap's step at each code: half the output change when its input goes from
    one to zero, the sign that a positive code subtracts for d = +1."""
    names = [f"out{j}" for j in range(len(codes))]
    w = spice.read_wrdata(path, names + ["muted"])
    if (w["time"].size != 3 * steps + 1
            or np.any(np.abs(w["time"] - np.arange(3 * steps + 1) / steps) > 1e-6)):
        raise ParamsError(f"{path}: the index sweep is not 0 to 3 in steps of 1/{steps}")
    curve = {2: {}, 3: {}, 4: {}}
    for j, code in enumerate(codes):
        y = w[names[j]][::steps]
        for k, tap in enumerate((2, 3, 4)):
            curve[tap][code] = float((y[k + 1] - y[0]) / 2)
    return curve, float(w["muted"][0])


# fast steps: the tap input and the threshold code; slow step: the tap code, whose
# DAC gates charge through pass gates at the bias level
FAST_EVENTS = {"tap_input": 0.1e-9, "threshold_code": 0.6e-9}
FAST_WINDOW = 0.5e-9
FAST_TMAX = 1e-12
SLOW_EVENTS = {"tap_code": 0.1e-9}
SLOW_WINDOW = 60e-9
SLOW_TMAX = 50e-12        # convergence study against 5 ps (notes)
SETTLE_CODE = 32


def settling_deck(cfg, events, window, tmax):
    """One summer loaded by three slicer rows; tap 2 at +SETTLE_CODE with its input
    high. EVENTS (name: time) steps tap 2's code from 0, drops tap 2's input, or steps
    the first slicer's threshold code from 0; what is not stepped is held."""
    vdd = cfg["vdd"]
    stop = max(events.values()) + window
    lines = ["* summer and slicer front: settling after a code write and a tap input step",
             f".include {cfg['header']}", f".include {cfg['netlist']}",
             "Vcc vcc 0 {vcc}", "Vdd vdd 0 {vdd}", "Iref vcc iref 100u",
             "XBIAS iref vbn vtt vcc vdd 0 bias",
             "Vin in_s 0 {vcc-0.3}", "Rip in_s inp 50", "Rin in_s inn 50",
             "Vmute mute 0 0"]

    def pin(name, bit, event):
        level = bit * vdd
        if event not in events or not bit:
            return f"V{name} {name} 0 {level:.4f}"
        t0 = events[event]
        return (f"V{name} {name} 0 PWL(0 0 {t0 - EDGE / 2:.4e} 0 {t0 + EDGE / 2:.4e} "
                f"{level:.4f})")

    for i, bit in enumerate(sign_magnitude(SETTLE_CODE, 6)):
        lines.append(pin(f"ta{i}", bit, "tap_code"))
    lines += code_sources("tb", 0, 6, vdd)
    for i, bit in enumerate(sign_magnitude(SETTLE_CODE, 8)):
        lines.append(pin(f"thr_s{i}", bit, "threshold_code"))
    lines += code_sources("thr_z", 0, 8, vdd)

    # tap inputs: L1 from 100 ohm into followers
    if "tap_input" in events:
        t0 = events["tap_input"]
        lines += [f"Vd2p d2p_s 0 PWL(0 {{vcc}} {t0 - EDGE / 2:.4e} {{vcc}} "
                  f"{t0 + EDGE / 2:.4e} {{vcc-0.3}})",
                  f"Vd2n d2n_s 0 PWL(0 {{vcc-0.3}} {t0 - EDGE / 2:.4e} {{vcc-0.3}} "
                  f"{t0 + EDGE / 2:.4e} {{vcc}})"]
    else:
        lines += ["Vd2p d2p_s 0 {vcc}", "Vd2n d2n_s 0 {vcc-0.3}"]
    lines += ["Vdhp dh_p 0 {vcc}", "Vdhn dh_n 0 {vcc-0.3}",
              "Rd2p d2p_s d2p_l 100", "Rd2n d2n_s d2n_l 100",
              "Rdhp dh_p dh_pl 100", "Rdhn dh_n dh_nl 100",
              "XFD2 d2p_l d2n_l d2p d2n vbn vcc 0 emfol",
              "XFDH dh_pl dh_nl dhp dhn vbn vcc 0 emfol",
              summer_line("SUM", "sp", "sn", ("d2", "dh", "dh"), ("ta", "tb", "tb"), "mute")]

    # slicer rows, latches held transparent at L2 levels
    lines += ["Vkp kp_s 0 {vcc}", "Vkn kn_s 0 {vcc-0.3}", "Rkp kp_s kp 100", "Rkn kn_s kn 100",
              "XFK kp kn ckp ckn vbn vcc 0 emfol"]
    lines += slicer_row("S1", "sp", "sn", "ckp", "ckn", "thr_s")
    lines += slicer_row("S2", "sp", "sn", "ckp", "ckn", "thr_z")
    lines += slicer_row("S3", "sp", "sn", "ckp", "ckn", "thr_z")
    front = ("v(xs1.ap)", "v(xs1.an)")
    lines += [".options method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 maxord=2 rshunt=1e9 "
              "gminfactor=100",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"save v(sp) v(sn) v(d2p) v(d2n) v(ta5) v(thr_s5) {front[0]} {front[1]}",
              f"tran {min(tmax, 1e-12):.3e} {stop:.4e} 0 {tmax:.3e}",
              "let summer = v(sp)-v(sn)", "let tapin = v(d2p)-v(d2n)",
              f"let front = {front[0]}-{front[1]}", "let tapcode = v(ta5)",
              "let thrcode = v(thr_s5)",
              "wrdata settle.txt summer tapin front tapcode thrcode",
              ".endc", ".end", ""]
    return "\n".join(lines)


def settling_time(t, v, start, stop, tolerance=TAP_SETTLE):
    """Step of V over (start, stop) and the time after START at which it last leaves
    TOLERANCE of the step around its final value (the mean of the window's last 10 %)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    before = (t > start - 80e-12) & (t < start - 10e-12)
    final = (t > stop - 0.1 * (stop - start)) & (t <= stop)
    if before.sum() < 2 or final.sum() < 2:
        raise ParamsError(f"too few points around the step at {start * 1e12:.0f} ps")
    initial, settled = float(np.mean(v[before])), float(np.mean(v[final]))
    step = settled - initial
    if abs(step) < 1e-4:
        raise ParamsError(f"no step at {start * 1e12:.0f} ps ({step * 1e3:.3f} mV)")
    window = (t >= start) & (t <= stop)
    outside = np.abs(v[window] - settled) > tolerance * abs(step)
    last = float(t[window][outside][-1]) if outside.any() else start
    if last > stop - 0.15 * (stop - start):
        raise ParamsError(f"the step at {start * 1e12:.0f} ps has not settled within "
                          f"{(stop - start) * 1e12:.0f} ps")
    return step, last - start


SIGNALS = {"tap_code": ("summer", "tapcode", 0.5), "tap_input": ("summer", "tapin", None),
           "threshold_code": ("front", "thrcode", 0.5)}


def settling(cfg, folder, events, window, tmax, name):
    spice.run(settling_deck(cfg, events, window, tmax), folder / name, "settle.sp")
    w = spice.read_wrdata(folder / name / "settle.txt",
                          ["summer", "tapin", "front", "tapcode", "thrcode"])
    t = w["time"]
    result = {}
    for event, t0 in events.items():
        signal, trigger, fraction = SIGNALS[event]
        level = fraction * cfg["vdd"] if fraction else 0.0
        near = (t > t0 - 50e-12) & (t < t0 + 100e-12)
        edge = crossing(t[near], w[trigger][near] - level)
        if edge is None:
            raise ParamsError(f"{trigger} does not switch near {t0 * 1e12:.0f} ps")
        step, time_ = settling_time(t, w[signal], edge, t0 + window)
        after = t >= edge
        half = crossing(t[after], w[signal][after] - (w[signal][after][0] + step / 2))
        result[event] = dict(step=step, time=time_, delay=half - edge)
    return result


# ---------------------------------------------------------------------------
# termination calibration comparator against code (design review P2)

def term_cal_deck(cfg):
    """term_cal through every code in one DC sweep; each code pin is exactly 0 or vdd
    at every step."""
    lines = ["* termination calibration replica at every code",
             f".include {cfg['header']}", f".include {cfg['netlist']}",
             "Vcc vcc 0 {vcc}", "Vdd vdd 0 {vdd}", "Vcode code 0 0"]
    for k in range(5):
        lines.append(f"Bc{k} c{k} 0 V = {{vdd}} * (floor(v(code) / {2 ** k} + 0.01) "
                     f"- 2 * floor(v(code) / {2 ** (k + 1)} + 0.01))")
    lines += ["Iref vcc iref 100u",
              "XC c0 c1 c2 c3 c4 iref cmp vcc vdd 0 term_cal",
              ".options rshunt=1e9", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", "dc vcode 0 31 1", "let level = v(code)",
              "let comparator = v(cmp)", "wrdata term_cal.txt level comparator",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_comparator(path, vdd):
    """Comparator at codes 0 to 31 as 0 or 1; a level between 20 and 80 % of vdd is
    no logic level and fails."""
    w = spice.read_wrdata(path, ["level", "comparator"])
    if w["level"].size != 32 or np.any(np.abs(w["level"] - np.arange(32)) > 1e-6):
        raise ParamsError(f"{path}: the code sweep is not 0 to 31")
    levels = []
    for code, v in enumerate(w["comparator"]):
        if v > 0.8 * vdd:
            levels.append(1)
        elif v < 0.2 * vdd:
            levels.append(0)
        else:
            raise ParamsError(f"term_cal comparator at code {code} reads {v:.3f} V, "
                              f"no logic level at vdd = {vdd:.3f} V")
    return levels


def search(comparator):
    """The logic's binary search: each bit from the top is set and kept while the
    comparator still reads 1. Fails at a clamp with the comparator asking further."""
    code = 0
    for bit in range(4, -1, -1):
        if comparator[code | (1 << bit)] == 1:
            code |= 1 << bit
    if (code == 31 and comparator[31] == 1) or (code == 0 and comparator[0] == 0):
        raise ParamsError(f"termination calibration ends at its clamp, code {code}")
    return code


def term_comparator(cfg, folder):
    if not has_cell(cfg, "term_cal"):
        raise ParamsError("term_cal is not in this netlist, so term_cmp cannot be measured")
    spice.run(term_cal_deck(cfg), folder, "term_cal.sp", hspice=False)
    return read_comparator(folder / "term_cal.txt", cfg["vdd"])


# ---------------------------------------------------------------------------
# parameter file

def table_lines(key, table):
    return [f"{key}[{lag}] = " + " ".join(f"{v * 1e3:.4f}" for v in table[lag])
            for lag in sorted(table)]


def parameter_text(corner, measured, missing):
    """The model's parameter file (The real-number model, section "Parameter file").
    MEASURED holds values in volts and seconds; MISSING names keys not measured, each
    with its reason, written as comments so that the model stops on them."""
    lines = [f"# model parameters at corner {corner}, measured on transistors (schematic) "
             "by korspec.params", FORMAT, f"corner = {corner}", f"ui = {UI * 1e12:g}"]
    for key, comment in (("phase", "largest main cursor of summer E; the model bench "
                                   "picks the phase from the model's eye"),
                         ("boost", "committed register default")):
        lines += [f"# {key}: {comment}", f"{key} = {measured[key]}"]
    for name in ("even", "odd"):
        lines += table_lines(f"pulse_{name}", measured[f"pulse_{name}"])
        lines += table_lines(f"crosstalk_{name}", measured[f"crosstalk_{name}"])
    lines.append("offset = " + " ".join(f"{v * 1e3:.4f}" for v in measured["offset"]))
    lines += ["# slicer_offset: no mismatch in this bench, so 0 at nominal",
              "slicer_offset = 0 0 0 0 0"]
    if "mute_offset" in measured:
        lines.append("mute_offset = " + " ".join(f"{v * 1e3:.4f}"
                                                for v in measured["mute_offset"]))
    if "threshold" in measured:
        codes = sorted(measured["threshold"])
        lines.append("threshold_code = " + " ".join(str(c) for c in codes))
        lines.append("threshold_mv = " + " ".join(f"{measured['threshold'][c] * 1e3:.4f}"
                                                 for c in codes))
    if "tap" in measured:
        codes = sorted(measured["tap"][2])
        lines.append("tap_code = " + " ".join(str(c) for c in codes))
        for tap in (2, 3, 4):
            lines.append(f"tap{tap}_mv = " + " ".join(f"{measured['tap'][tap][c] * 1e3:.4f}"
                                                     for c in codes))
    if "settle" in measured:
        lines += ["# tap_edge: assumed, the tap inputs change one UI after the decision "
                  "instant (the retime path is timed in the lane)",
                  f"tap_edge = {measured['tap_edge']}",
                  f"settle = {measured['settle'] * 1e12:.1f}"]
    if "latency" in measured:
        lines += ["# latency: line 0's earliest bit of a word, decision to the word's ck250, "
                  "plus the rotation in UI",
                  f"latency = {measured['latency'] * 1e12:.1f}"]
    if "error_shift" in measured:
        lines += ["# error_shift: the error slicer's trip while it decides mostly zeros, less "
                  "its DC curve",
                  f"error_shift = {measured['error_shift'] * 1e3:.4f}"]
    lines += ["# rotation: the HBT dividers' start state belongs to the lane; 0 here",
              "rotation = 0"]
    if "noise" in measured:
        lines.append(f"noise = {measured['noise'] * 1e3:.4f}")
    if "term_cmp" in measured:
        lines.append("term_cmp = " + " ".join(str(b) for b in measured["term_cmp"]))
    for key, reason in missing.items():
        lines.append(f"# {key} missing: {reason}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# command bench

class Clock:
    """CPU seconds of this process and its ngspice children, by part."""

    def __init__(self):
        self.parts = {}
        self.last = self.now()

    @staticmethod
    def now():
        return time.process_time() + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    def lap(self, name):
        now = self.now()
        self.parts[name] = now - self.last
        self.last = now


def figure(name, value, digits=2):
    print(f"{name} = {value:.{digits}f}")


def measure(cfg, clock):
    folder = cfg["folder"]
    measured, missing = {"boost": BOOST}, {}
    print(f"fit bits: victim PRBS7 from 0x{PRBS_SEED:02X}, aggressor PRBS{AGGRESSOR_ORDER} "
          f"from 0x{AGGRESSOR_SEED:03X}")

    # aggressor phase from the channel alone
    aggressor = aggressor_phase(cfg, folder / "channel")
    clock.lap("channel")
    measured["aggressor_delay"] = aggressor["delay"]
    figure("aggressor_phase_ps", aggressor["delay"] * 1e12, 1)
    figure("crosstalk_mv", aggressor["crosstalk"] * 1e3)
    figure("crosstalk_no_delay_mv", aggressor["crosstalk_no_delay"] * 1e3)
    figure("channel_residual_mv", aggressor["residual"] * 1e3)

    # termination code where the logic's search stops; the termination itself at that
    # code, or at every code when term_cal is missing
    try:
        comparator = term_comparator(cfg, folder / "term_cal")
        measured["term_cmp"] = comparator
        code = search(comparator)
        print("termination code from term_cal's comparator")
    except ParamsError as exc:
        missing["term_cmp"] = str(exc)
        code = None
    clock.lap("term_cal")
    term = termination(cfg, folder / "term", range(32) if code is None else [code])
    if code is None:
        code = term["code"]
        print("termination code from the termination sweep, comparator at 100 ohm "
              "(term_cal missing)")
    clock.lap("termination")
    print(f"term_code = {code}")
    figure("rdiff_ohm", term["sweep"][code], 1)

    # front end in PRBS operation
    front = front_end(cfg, folder / "front", aggressor["delay"], code)
    clock.lap("front_end")
    peak, levels = None, {}
    for name in ("even", "odd"):
        fits = front["summers"][name]
        victim, crosstalk = model_tables(front["first"], fits)
        measured[f"pulse_{name}"] = victim
        measured[f"crosstalk_{name}"] = crosstalk
        main = max(victim, key=lambda lag: max(victim[lag]))
        if name == "even":
            peak = (main, int(np.argmax(victim[main])))
        lag, phase = peak
        figure(f"front_residual_mv_{name}", max(f.residual for f in fits) * 1e3)
        levels[name] = victim[lag][phase]
        figure(f"h0_mv_{name}", levels[name] * 1e3)
        figure(f"hpre_mv_{name}", victim.get(lag - 1, [0.0] * PHASES)[phase] * 1e3)
        figure(f"h1_mv_{name}", victim.get(lag + 1, [0.0] * PHASES)[phase] * 1e3)
        figure(f"summer_cm_v_{name}", front["common"][name], 4)
    measured["phase"] = peak[1]
    measured["offset"] = [float(np.mean([f.offset for f in front["summers"][name]]))
                          for name in ("even", "odd")]
    print(f"phase = {peak[1]}")
    figure("first_instant_ps", front["first"] * UI / PHASES * 1e12, 1)

    # the block parts; one that fails is reported and the others still run
    common = float(np.mean(list(front["common"].values())))

    def threshold():
        codes = threshold_codes()
        curve = threshold_curve(cfg, folder / "threshold", common)
        measured["threshold"] = curve
        figure("threshold_mv_per_code", (curve[20] - curve[-20]) / 40 * 1e3, 4)
        figure("threshold_mv_200", curve[200] * 1e3)
        figure("threshold_mv_minus_200", curve[-200] * 1e3)
        steps = np.diff([curve[c] for c in codes])
        print(f"threshold_reversals = {int(np.sum(steps <= 0))}")

    def taps():
        # a walk in ngspice's own mode; one step per state in HSPICE mode, which
        # starts every point afresh
        steps = tap_steps(cfg["corner"])
        spice.run(tap_curve_deck(cfg, TAP_CODES, steps), folder / "taps", "taps.sp",
                  hspice=steps == 1)
        measured["tap"], muted = read_tap_curve(folder / "taps" / "taps.txt", TAP_CODES, steps)
        measured["mute_offset"] = [muted, muted]
        for tap in (2, 3, 4):
            figure(f"tap{tap}_mv_per_code",
                   (measured["tap"][tap][63] - measured["tap"][tap][-63]) / 126 * 1e3, 4)
        figure("mute_offset_mv", muted * 1e3, 3)

    fast_settling = {}

    def settle_fast():
        fast = settling(cfg, folder / "settle", FAST_EVENTS, FAST_WINDOW, FAST_TMAX, "fast")
        figure("tap_settle_ps", fast["tap_input"]["time"] * 1e12, 1)
        figure("threshold_code_settle_ps", fast["threshold_code"]["time"] * 1e12, 1)
        figure("tap_delay_ps", fast["tap_input"]["delay"] * 1e12, 1)
        fast_settling.update(fast)

    def settle_slow():
        slow = settling(cfg, folder / "settle", SLOW_EVENTS, SLOW_WINDOW, SLOW_TMAX, "slow")
        figure("tap_code_settle_ps", slow["tap_code"]["time"] * 1e12, 1)
        if "threshold_code" not in fast_settling:
            raise ParamsError("no threshold code settling from the fast run, so no settle")
        measured["settle"] = max(fast_settling["threshold_code"]["time"],
                                 slow["tap_code"]["time"])
        measured["tap_edge"] = measured["phase"] + PHASES

    def noise():
        measured["noise"] = read_noise(front["at_rest"])
        figure("noise_mv", measured["noise"] * 1e3, 3)

    timing = {}

    def error_slicer():
        if "threshold" not in measured:
            raise ParamsError("no threshold curve, so no DC threshold for the error slicer")
        lane = lane_module()
        try:
            timing.update(lane.measure_aperture(cfg, folder / "error_slicer"))
        except lane.LaneError as exc:
            raise ParamsError(f"aperture: {exc}") from exc
        aperture = timing["aperture"]
        figure("aperture_ps", aperture * 1e12)
        figure("clock_delay_ps", timing["clock_delay"] * 1e12, 1)
        codes = error_codes(measured["threshold"], levels["even"])
        print("error_codes = " + " ".join(str(c) for c in codes))
        run = error_slicer_run(cfg, folder / "error_slicer", front["summer_e"], codes)
        found = error_shift(run, aperture, measured["threshold"])
        measured["error_shift"] = found["shift"]
        figure("error_bracket_mv", (found["high"] - found["low"]) * 1e3)
        print(f"error_mismatches = {found['mismatches']}")
        print(f"error_samples = {found['samples']}")
        figure("error_ones_fraction", found["ones"] / found["samples"], 3)
        figure("error_shift_mv", found["shift"] * 1e3)

    def latency():
        if not timing:
            raise ParamsError("no aperture, so no decision instants for the path latency")
        found, q7, checked = path_latency(cfg, folder / "latency", timing)
        measured["latency"] = found
        figure("path_latency_ps", found * 1e12, 1)
        print(f"path_latency_decision = {q7} (q7 of the first word after the reset)")
        print(f"path_latency_bits_checked = {checked}")

    for name, part in (("threshold", threshold), ("error_slicer", error_slicer),
                       ("latency", latency), ("taps", taps), ("settling", settle_fast),
                       ("code_settling", settle_slow), ("noise", noise)):
        try:
            part()
        except (ParamsError, spice.SpiceError) as exc:
            missing[name] = " ".join(str(exc).split())
            print(f"{name} failed: {exc}")
        clock.lap(name)
    return measured, missing


def main(argv=None):
    clock = Clock()
    cfg = settings()
    cfg["folder"].mkdir(parents=True, exist_ok=True)
    print(f"model parameters, corner {cfg['corner']}, vcc {cfg['vcc']} V, vdd {cfg['vdd']} V, "
          "transistors (schematic)")
    measured, missing = measure(cfg, clock)
    path = cfg["folder"] / "model_params.txt"
    path.write_text(parameter_text(cfg["corner"], measured, missing))
    print(f"parameter file: {path}")
    for name, seconds in clock.parts.items():
        figure(f"cpu_s_{name}", seconds, 1)
    figure("cpu_s", sum(clock.parts.values()), 1)
    if missing:
        raise ParamsError("parameter file incomplete: " + "; ".join(
            f"{key} ({reason})" for key, reason in missing.items()))


if __name__ == "__main__":
    try:
        main()
    except (ParamsError, spice.SpiceError, ValueError) as exc:
        print(f"params: {exc}", file=sys.stderr)
        sys.exit(1)
