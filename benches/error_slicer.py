#!/usr/bin/env python3
"""Error slicer's trip on summer E just after a one and just after a zero, against the
DC curve of the parameter measurement."""
import importlib.util
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from korspec import params, spice  # noqa: E402

UI = 62.5e-12
EDGE = 20e-12
CK_START = 0.6e-9           # bench clock's first rising edge, 50 % point
TMAX = "2p"                 # as the lane (tool notes: TMAX sets the step)

# The error slicer sits near dLev + h1 of the logic's training, code 134 to 149 over the
# corners; the bench takes the code nearest this threshold on the corner's DC curve.
TARGET = 0.29
DATA_CODE = 18              # the data slicers at +-h1, loads only
CM_GUESS = 0.4              # summer common mode below vcc, for the first DC pass

# summer E at the sampling instant, volts from the threshold: the previous even bit,
# which the error slicer decided, and the odd bit between it and the test bit. Both
# classes share the odd bit, so they differ only in what the slicer decided last and in
# the step that the front settles from (a one at the summer's top, or a large zero).
CLASSES = {
    "one": dict(previous=+0.045, odd=+0.02),
    "zero": dict(previous=-0.54, odd=+0.02),
}
FOLLOW = +0.02              # the odd bit after the test bit
# Between tests the summer carries lane-like bits far below the threshold, so the
# slicer decides mostly zeros, as on the lane's PRBS.
BACKGROUND = (-0.58, -0.51, -0.09, -0.06)
BACKGROUND_UI = 6
LEAD_UI = 12                # background before the lead's units
# Units like the tests' before the first test, each test bit at its class's previous
# level: the trip after a one falls with the ones decided over the tens of UI before it,
# and after background alone the first test of a pass tripped higher than the others.
LEAD_UNITS = ("one", "zero")
DRIVE = 0.56                # V at the summer's input, well past the top of its transfer
# Each pass is one run of PER_PASS tests per class on the same background. The trips come
# from the tests of all passes: each later pass splits each class's bracket, or steps
# beyond its tests while they do not bracket its trip, until both brackets are RESOLUTION
# or narrower, in PASSES passes at most.
FIRST = np.array([20, 30, 40]) * 1e-3   # over the trips of every corner; lands some 9 mV lower
PER_PASS = 3
PASSES = 6
RESOLUTION = 1.2e-3         # the earlier bench's brackets were 1 to 1.6 mV away from fast
OPEN_STEP = 10e-3
TOP_GUARD = 0.5e-3


class BenchError(RuntimeError):
    pass


@dataclass
class Trip:
    trip: float         # V, midpoint between the highest zero and the lowest one
    low: float          # V, highest margin decided zero
    high: float         # V, lowest margin decided one
    overlap: float      # V, how far zeros reach above ones (0 when they do not)


def settings():
    try:
        return params.settings()
    except params.ParamsError as exc:
        raise BenchError(str(exc)) from exc


def load_lane():
    spec = importlib.util.spec_from_file_location("lane", ROOT / "benches" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---- measurement

def crossings(t, v, rising):
    """Interpolated zero crossings of V, rising or falling."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if rising:
        index = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    else:
        index = np.flatnonzero((v[:-1] > 0) & (v[1:] <= 0))
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def decisions(t, summer, clock, front, output, start, aperture):
    """Each closing edge of the error slicer's own clock, as the index of the bit it
    closes on (bit k spans START + k UI to START + (k + 1) UI at the summer), with summer
    E at the edge plus APERTURE, the front's output at the edge, and the latch's output
    at the end of its hold (3 ps before its next opening edge)."""
    closing = crossings(t, clock, rising=False)
    opening = crossings(t, clock, rising=True)
    found = {}
    for edge in closing:
        later = opening[opening > edge]
        if later.size == 0 or edge + aperture > t[-1]:
            break
        bit = int(np.floor((edge + aperture - start) / UI))
        if bit < 0:
            continue
        found[bit] = (float(np.interp(edge + aperture, t, summer)), float(np.interp(edge, t, front)),
                      bool(np.interp(later[0] - 3e-12, t, output) > 0))
    if not found:
        raise BenchError("no closing edge of the error slicer's clock in the run")
    return found


def tests_of(found, tests, threshold):
    """Per class, the margins (summer less THRESHOLD), front outputs and decisions of the
    test bits, and the previous even bit's decision, which must match the class."""
    table = {}
    for bit, name in tests:
        if bit not in found or bit - 2 not in found:
            raise BenchError(f"test bit {bit} ({name}) or the bit before it was not sampled")
        summer, front, one = found[bit]
        previous = found[bit - 2][2]
        if previous != (name == "one"):
            raise BenchError(f"test bit {bit}: the previous even bit was decided "
                             f"{int(previous)}, not the {name} of its class")
        table.setdefault(name, []).append((summer - threshold, front, one))
    return {name: np.array(rows) for name, rows in table.items()}


def trip_of(margin, one):
    """Trip from margins and decisions: between the highest margin decided zero and the
    lowest decided one. Both must be present."""
    margin = np.asarray(margin, float)
    one = np.asarray(one, bool)
    if margin.size != one.size or margin.size == 0:
        raise BenchError("no decisions to find a trip in")
    if one.all() or not one.any():
        raise BenchError(f"every test from {margin.min() * 1e3:.1f} to {margin.max() * 1e3:.1f} mV "
                         f"was decided {'one' if one.all() else 'zero'}: the trip is outside")
    low, high = margin[~one].max(), margin[one].min()
    return Trip(float((low + high) / 2), float(low), float(high), float(max(low - high, 0.0)))


def front_error(rows, trip, gain):
    """The front's output at the closing edge, referred to the summer by its DC GAIN,
    less the summer's margin: the front's own settling, at the two tests around TRIP."""
    margin, front = rows[:, 0], rows[:, 1]
    near = np.argsort(np.abs(margin - trip))[:2]
    return float(np.mean(front[near] / gain - margin[near]))


def figures_of(tables, gain):
    """Trips after a one and after a zero; memory, shift and their split into latch and
    front."""
    if set(tables) != set(CLASSES):
        raise BenchError(f"classes {sorted(tables)} measured, {sorted(CLASSES)} expected")
    out = {}
    for name, rows in tables.items():
        trip = trip_of(rows[:, 0], rows[:, 2] > 0.5)
        front = front_error(rows, trip.trip, gain)
        out[name] = dict(trip=trip, front=front, latch=trip.trip + front)
    one, zero = out["one"], out["zero"]
    memory = abs(zero["trip"].trip - one["trip"].trip) + max(one["trip"].overlap, zero["trip"].overlap)
    shift = max(abs(one["trip"].trip), abs(zero["trip"].trip))
    return out, memory, shift


def next_margins(rows):
    """A class's next margins from its tests so far (margin, front, one), and its state:
    "open" while its tests do not bracket its trip, "narrow" once the bracket is
    RESOLUTION or narrower, "bracketed" between."""
    margin, one = rows[:, 0], rows[:, 2] > 0.5
    steps = OPEN_STEP * np.arange(1, PER_PASS + 1)
    if one.all():
        return margin.min() - steps, "open"
    if not one.any():
        return margin.max() + steps, "open"
    low, high = margin[~one].max(), margin[one].min()
    state = "narrow" if high - low <= RESOLUTION else "bracketed"
    return np.linspace(low, high, PER_PASS + 2)[1:-1], state


def at_top(point, points):
    """Whether POINT (target, margin) lies at the summer's top: a test aimed lower
    landed as high, within TOP_GUARD."""
    return any(t < point[0] and m >= point[1] - TOP_GUARD for t, m in points)


def curve(points):
    """Target against margin along POINTS (target, margin) that rise with their target,
    those at the summer's top left out: interpolated, extended along the end segments,
    or at unit slope from one."""
    points = sorted(points)
    rising = []
    for target, margin in points:
        if not at_top((target, margin), points) and (not rising or margin > rising[-1][1]):
            rising.append((target, margin))
    targets, landed = np.array(rising).T

    def target_at(margin):
        if len(rising) == 1:
            return targets[0] + margin - landed[0]
        if margin < landed[0]:
            return targets[0] + (margin - landed[0]) * (targets[1] - targets[0]) / (landed[1] - landed[0])
        if margin > landed[-1]:
            return targets[-1] + (margin - landed[-1]) * (targets[-1] - targets[-2]) / (landed[-1] - landed[-2])
        return float(np.interp(margin, landed, targets))
    return target_at, len(rising)


def targets_for(margins, history):
    """Targets expected to land at MARGINS, one for each place in a pass, from a class's
    earlier (target, margin, place) tests. A test lands higher the later its place in
    the run, so each place follows its own tests below the summer's top once two of them
    rise; before that it follows all tests, moved by its own test's distance from them."""
    points = [(t, m) for t, m, _ in history]
    everywhere, _ = curve(points)
    out = []
    for place, margin in enumerate(margins):
        own = [(t, m) for t, m, p in history if p == place and not at_top((t, m), points)]
        if own:
            here, count = curve(own)
            if count >= 2:
                out.append(here(margin))
                continue
            t, m = own[-1]
            out.append(everywhere(margin) + t - everywhere(m))
        else:
            out.append(everywhere(margin))
    return np.array(out)


def search(run_pass):
    """The passes. RUN_PASS takes the pass number and its (class, target) pairs, and
    returns its tables (as tests_of) and every decision of its run. Returns each class's
    tests over all passes and all the decisions."""
    history = {name: [] for name in CLASSES}
    rows = {name: [] for name in CLASSES}
    targets = {name: FIRST for name in CLASSES}
    decided = []
    for number in range(1, PASSES + 1):
        tests_for = [(name, float(targets[name][j])) for j in range(PER_PASS) for name in CLASSES]
        tables, decisions_of_run = run_pass(number, tests_for)
        if set(tables) != set(CLASSES):
            raise BenchError(f"pass {number} measured {sorted(tables)}, not {sorted(CLASSES)}")
        for name, table in tables.items():
            mine = [target for n, target in tests_for if n == name]
            if len(table) != len(mine):
                raise BenchError(f"pass {number}: {len(table)} {name} tests read for {len(mine)}")
            rows[name] += list(table)
            history[name] += [(t, m, place) for place, (t, m) in enumerate(zip(mine, np.asarray(table)[:, 0]))]
        decided += list(decisions_of_run)
        following = {name: next_margins(np.array(rows[name])) for name in CLASSES}
        if all(state == "narrow" for _, state in following.values()):
            return {name: np.array(r) for name, r in rows.items()}, decided
        targets = {name: targets_for(margins, history[name]) for name, (margins, _) in following.items()}
    raise BenchError(f"the trips are not bracketed to {RESOLUTION * 1e3:.1f} mV in {PASSES} passes")


# ---- decks

def header_lines(cfg, title):
    return [f"* {title}", f".include {cfg['header']}", f".include {cfg['netlist']}",
            f".include {ROOT / 'cells/levels/spec_pair.spice'}",
            "Vcc vcc 0 {vcc}", "Vdd vdd 0 {vdd}", "Iref vcc iref 100u",
            "XBIAS iref vbn vtt vcc vdd 0 bias",
            "* static L1 and L2 levels: tap inputs, selects, loads' data",
            "Vl2h l2h 0 {vcc-0.85}", "Vl2l l2l 0 {vcc-1.15}",
            "Vl1h l1h 0 {vcc}", "Vl1l l1l 0 {vcc-0.3}"]


def pins(prefix):
    return " ".join(f"{prefix}{i}" for i in range(9))


def summer_lines():
    taps = " ".join(["0"] * 21)
    return ["* CTLE output: its common mode through its 143 ohm load per side",
            "Vccm ccm 0 {vcc-0.32}", "Rcp dsp cp 143", "Rcn dsn cn 143",
            "Ccp cp 0 10f", "Ccn cn 0 10f",
            "* summer E, taps at code 0",
            f"XSUM cp cn sep sen l2h l2l l2h l2l l2h l2l {taps} 0 vbn vcc vdd 0 summer",
            "CW1 sep 0 10f", "CW2 sen 0 10f"]


def summer_deck(cfg, inputs):
    """Summer E alone, with its three slicer fronts' load, swept over INPUTS (volts at
    its input) at DC."""
    lines = header_lines(cfg, "korspec summer E transfer, loaded by three slicer fronts")
    lines += summer_lines()
    lines += ["Vdp dsp ccm dc 0", "Edn dsn ccm dsp ccm -1"]
    lines += params.code_sources("thz", 0, 8, cfg["vdd"])
    for k in range(3):
        lines.append(f"XF{k} sep sen f{k}p f{k}n {pins('thz')} vbn vcc vdd 0 slicer_front")
    step = inputs[1] - inputs[0]
    lines += [".options rshunt=1e9 gminfactor=100", ".control",
              f"dc vdp {inputs[0] / 2:.5f} {inputs[-1] / 2:.5f} {step / 2:.5f}",
              "let input = v(cp)-v(cn)", "let output = v(sep)-v(sen)", "let common = (v(sep)+v(sen))/2",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "wrdata transfer.txt input output common", ".endc", ".end", ""]
    return "\n".join(lines)


def clock_pwl(cycles, side):
    points = [(0.0, 0.0)]
    for k in range(cycles):
        rise = CK_START + 2 * k * UI
        points += [(rise - EDGE / 2, -0.4 if k else 0.0), (rise + EDGE / 2, 0.4),
                   (rise + UI - EDGE / 2, 0.4), (rise + UI + EDGE / 2, -0.4)]
    return "v=pwl(time, " + ", ".join(f"{t * 1e12:.3f}p, {side * v:+.3f}" for t, v in points) + ")"


def levels_pwl(start, levels, side):
    """One side of a differential level per UI from START, EDGE ramps on the boundaries;
    a B source's pwl(time, ...) sets no breakpoints."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        boundary = start + k * UI
        points += [(boundary - EDGE / 2, levels[k - 1]), (boundary + EDGE / 2, levels[k])]
    points.append((start + len(levels) * UI, levels[-1]))
    return "v=pwl(time, " + ", ".join(f"{t * 1e12:.3f}p, {side * v / 2:+.5f}" for t, v in points) + ")"


PROBES = ["v(sep)", "v(sen)", "v(cksp)", "v(cksn)", "v(xsx.ap)", "v(xsx.an)", "v(xsp)", "v(xsn)"]


def slice_deck(cfg, start, levels, code, tstop):
    """Summer E with its two data slicers and the error path as the slice has them, the
    clock through the slice's buffer with the other phase's latches on it."""
    vdd = cfg["vdd"]
    lines = header_lines(cfg, "korspec trip of the slicer on summer E, as in the slice")
    cycles = int(tstop / (2 * UI)) + 2
    lines += ["* CK8, 20 ps edges, 50 ohm per side, AC-coupled",
              f"Bckp ck_ep 0 {clock_pwl(cycles, 1)}", f"Bckn ck_en 0 {clock_pwl(cycles, -1)}",
              "Rckp ck_ep ck_op 50", "Rckn ck_en ck_on 50", "Cckp ck_op ck8p 10p", "Cckn ck_on ck8n 10p",
              "XCK ck8p ck8n cksp cksn vbn vcc 0 clkbuf"]
    lines += summer_lines()
    lines += [f"Bdp dsp ccm {levels_pwl(start, levels, 1)}", f"Bdn dsn ccm {levels_pwl(start, levels, -1)}"]
    lines += (params.code_sources("thp", DATA_CODE, 8, vdd)
              + params.code_sources("thn", -DATA_CODE, 8, vdd)
              + params.code_sources("thx", code, 8, vdd))
    lines += ["* data pair of phase E, its select held",
              f"XPE sep sen cksp cksn l2h l2l {pins('thp')} {pins('thn')} rep ren rfp rfn vbn vcc vdd 0 spec_pair",
              "CW3 rep 0 10f", "CW4 ren 0 10f",
              "* error path: the slicer, the mux with both inputs tied, the retime latch and the",
              "* decimating latch's input",
              f"XSX sep sen cksp cksn xsp xsn {pins('thx')} vdd vbn vcc vdd 0 slicer",
              "XMX xsp xsn xsp xsn l2h l2l xmp xmn vbn vcc 0 h1mux itail=0.6m",
              "XRX xmp xmn cksn cksp xrp xrn vbn vcc 0 cml_latch itail=0.6m",
              "XEF1 xrp xrn l2h l2l xf1p xf1n vbn vcc 0 cml_latch itail=0.4m",
              "* wire est",
              "CW5 xsp 0 10f", "CW6 xsn 0 10f", "CW7 xmp 0 10f", "CW8 xmn 0 10f",
              "CW9 xrp 0 10f", "CW10 xrn 0 10f", "CW11 xf1p 0 10f", "CW12 xf1n 0 10f",
              "* phase O's two slicer latches and retime latch on the clock buffer",
              "XLO1 l1h l1l cksn cksp lo1p lo1n vbn vcc 0 cml_latch itail=1.2m",
              "XLO2 l1h l1l cksn cksp lo2p lo2n vbn vcc 0 cml_latch itail=1.2m",
              "XLO3 l1h l1l cksp cksn lo3p lo3n vbn vcc 0 cml_latch itail=1.2m",
              "* wire est",
              "CW13 cksp 0 30f", "CW14 cksn 0 30f", "CW15 vbn 0 30f"]
    lines += [".options method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 maxord=2 rshunt=1e9 gminfactor=100",
              ".control", "save " + " ".join(PROBES), f"tran 1p {tstop:.4e} 0 {TMAX}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "wrdata slice.txt " + " ".join(PROBES), ".endc", ".end", ""]
    return "\n".join(lines)


# ---- runs

def summer_transfer(cfg, folder):
    """Summer E's output against its input at DC: (inputs, outputs, common mode)."""
    # In HSPICE mode every point restarts from the junction start, which away from 27 C
    # falls back to gmin stepping (the note "Threshold sweep stops at slow"); in ngspice's
    # own mode each point starts from the one before.
    inputs = np.arange(-0.6, 0.6001, 0.01)
    spice.run(summer_deck(cfg, inputs), folder, "transfer.sp", hspice=False)
    w = spice.read_wrdata(folder / "transfer.txt", ["input", "output", "common"])
    if w["output"].size < 10 or np.any(np.diff(w["output"]) <= 0):
        raise BenchError("the summer's DC transfer is not monotonic")
    return w["input"], w["output"], float(np.interp(0.0, w["output"], w["common"]))


def dc_threshold(cfg, folder, code, common, guess):
    """The front's DC threshold at CODE as the parameter measurement finds it, with its
    deck: a wide pass and then a narrow one (the deck's code index needs two codes, so
    CODE + 1 comes along). Returns the threshold and the front's gain around it."""
    codes = [code, code + 1]
    spice.run(params.threshold_deck(cfg, codes, common, [guess, guess + params.THRESHOLD_SLOPE],
                                    params.THRESHOLD_POINTS), folder / "coarse", "threshold.sp",
              hspice=False)
    first = params.read_thresholds(folder / "coarse" / "thresholds.txt", codes, len(params.THRESHOLD_POINTS))
    spice.run(params.threshold_deck(cfg, codes, common, [first[c] for c in codes], params.THRESHOLD_BRACKET),
              folder / "fine", "threshold.sp", hspice=False)
    path = folder / "fine" / "thresholds.txt"
    found = params.read_thresholds(path, codes, len(params.THRESHOLD_BRACKET))
    w = spice.read_wrdata(path, ["level", "input", "output"])
    row = np.abs(w["level"] - code) < 1e-6
    gain = float(np.ptp(w["output"][row]) / np.ptp(w["input"][row]))
    return found[code], gain


def pick_code(cfg, folder, common):
    """The code whose DC threshold lies nearest TARGET, from code 128's threshold."""
    step, _ = dc_threshold(cfg, folder / "step", 128, common, 128 * params.THRESHOLD_SLOPE)
    return int(round(TARGET / (step / 128)))


def pattern(tests_for, rng):
    """Summer targets per UI (relative to the threshold, background absolute) and the
    test bits: background, the lead's units, then each test with its class's two bits
    before it."""
    levels = [("abs", rng.choice(BACKGROUND)) for _ in range(LEAD_UI)]
    tests = []
    lead = [(name, CLASSES[name]["previous"]) for name in LEAD_UNITS]
    for number, (name, margin) in enumerate(lead + list(tests_for)):
        if len(levels) % 2:
            levels.append(("abs", rng.choice(BACKGROUND)))
        cls = CLASSES[name]
        levels += [("rel", cls["previous"]), ("rel", cls["odd"])]
        if number >= len(lead):
            tests.append((len(levels), name))
        levels += [("rel", margin), ("rel", FOLLOW)]
        levels += [("abs", rng.choice(BACKGROUND)) for _ in range(BACKGROUND_UI)]
    return levels, tests


def inputs_for(levels, threshold, transfer):
    """Summer input per UI for the targets, through the DC transfer, at most DRIVE."""
    inputs, outputs = transfer
    out = []
    for kind, value in levels:
        target = value + threshold if kind == "rel" else value * threshold / TARGET
        out.append(float(np.clip(np.interp(target, outputs, inputs), -DRIVE, DRIVE)))
    return out


def slice_run(cfg, folder, code, inputs, tests, aperture):
    start = CK_START + 0.5 * UI
    tstop = start + (len(inputs) + 3) * UI
    spice.run(slice_deck(cfg, start, inputs, code, tstop), folder, "slice.sp")
    w = spice.read_wrdata(folder / "slice.txt", PROBES)
    t = w["time"]
    found = decisions(t, w["v(sep)"] - w["v(sen)"], w["v(cksp)"] - w["v(cksn)"],
                      w["v(xsx.ap)"] - w["v(xsx.an)"], w["v(xsp)"] - w["v(xsn)"], start, aperture)
    ones = float(np.mean([d[2] for d in found.values()]))
    return found, ones, float(np.mean((w["v(sep)"] + w["v(sen)"]) / 2))


def bench_cpu():
    """CPU seconds of the bench and its ngspice runs."""
    return sum(u.ru_utime + u.ru_stime for u in (resource.getrusage(resource.RUSAGE_SELF),
                                                 resource.getrusage(resource.RUSAGE_CHILDREN)))


def main():
    cfg = settings()
    folder = cfg["folder"]
    print(f"error slicer trip, corner {cfg['corner']}, transistors (schematic)")

    # the lane's sampling instant: the slicers' closing edge plus their aperture
    aperture = load_lane().measure_aperture(cfg, folder)["aperture"]
    print(f"aperture_ps = {aperture * 1e12:.2f}")

    inputs, outputs, common = summer_transfer(cfg, folder / "summer")
    code = pick_code(cfg, folder / "dc", common)
    threshold, gain = dc_threshold(cfg, folder / "dc" / "code", code, common, code * params.THRESHOLD_SLOPE)
    print(f"code = {code}")
    print(f"threshold_mv = {threshold * 1e3:.2f}")
    print(f"front_gain = {gain:.4f}")
    print(f"summer_cm_v = {common:.4f}")

    def run_pass(number, tests_for):
        # every pass on the same background, so that each place in it lands alike
        levels, tests = pattern(tests_for, np.random.default_rng(7))
        drive = inputs_for(levels, threshold, (inputs, outputs))
        found, _, _ = slice_run(cfg, folder / f"pass{number}", code, drive, tests, aperture)
        return tests_of(found, tests, threshold), [d[2] for d in found.values()]

    tables, decided = search(run_pass)
    result, memory, shift = figures_of(tables, gain)
    ones = float(np.mean(decided))

    for name in CLASSES:
        r = result[name]
        print(f"trip_{name}_mv = {r['trip'].trip * 1e3:.2f}")
        print(f"bracket_{name}_mv = {(r['trip'].high - r['trip'].low) * 1e3:.2f}")
        print(f"latch_{name}_mv = {r['latch'] * 1e3:.2f}")
        print(f"front_{name}_mv = {r['front'] * 1e3:.2f}")
    print(f"memory_mv = {memory * 1e3:.2f}")
    print(f"shift_mv = {shift * 1e3:.2f}")
    print(f"ones_fraction = {ones:.3f}")
    print(f"cpu_s = {bench_cpu():.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as exc:  # every failure of a run or a reading stops the bench
        if isinstance(exc, (KeyboardInterrupt, SystemExit)):
            raise
        print(f"error_slicer: {exc}", file=sys.stderr)
        sys.exit(1)
