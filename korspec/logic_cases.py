"""The logic bench's cases: expected codes from a model parameter file, and the judging of a run."""
from dataclasses import dataclass, field

HEADER = "korspec-model-parameters 1"
PHASES = 16
DATA_LIMIT = 100
ERROR_LIMIT = 200
TAP_LIMIT = 63

# status_failures, bit 0 first
FAILURE_BITS = ["term", "offset_ep", "offset_en", "offset_op", "offset_on", "offset_x", "align",
                "clamp_dlev", "clamp_h1", "clamp_tap2", "clamp_tap3", "clamp_tap4",
                "timeout_term", "timeout_offset", "timeout_align", "timeout_train"]
SLICERS = ["ep", "en", "op", "on", "x"]

# tolerances in codes, and the smallest post-cursor whose tap sign is judged (mV)
TRIM_TOLERANCE = 1
H1_TOLERANCE = 3
DLEV_TOLERANCE = 4
TAP_TOLERANCE = 4
SIGN_FLOOR_MV = 3.0
TRAIN_LIMIT_US = 400.0
MIN_WORDS = 2000


class BenchError(RuntimeError):
    pass


@dataclass
class Results:
    lines: list = field(default_factory=list)
    failures: int = 0
    reported: int = 0
    sign_errors: int = 0

    def check(self, name, passed, detail=""):
        self.lines.append(f"{name} {'ok' if passed else 'FAILED'}{': ' + detail if detail else ''}")
        if not passed:
            self.failures += 1


def read_parameters(path):
    """The keys of a model parameter file as floats and lists; pulses as {lag: [16 values]}."""
    params = {"pulse_even": {}, "pulse_odd": {}, "crosstalk_even": {}, "crosstalk_odd": {}}
    header = False
    with open(path) as file:
        for number, raw in enumerate(file, 1):
            line = raw.split("#", 1)[0].strip()
            if not line:
                continue
            if not header:
                if line.split() != HEADER.split():
                    raise BenchError(f"{path} line {number}: not a model parameter file")
                header = True
                continue
            key, sep, text = line.partition("=")
            key = key.strip()
            if not sep or not key:
                raise BenchError(f"{path} line {number}: expected 'key = values'")
            if key == "corner":
                params[key] = text.strip()
                continue
            try:
                values = [float(v) for v in text.split()]
            except ValueError:
                raise BenchError(f"{path} line {number}: '{text.strip()}' is not a list of numbers")
            if not values:
                raise BenchError(f"{path} line {number}: {key} has no value")
            if "[" in key:
                name, _, lag = key.partition("[")
                if name not in params or not lag.endswith("]") or len(values) != PHASES:
                    raise BenchError(f"{path} line {number}: bad pulse line '{key}'")
                params[name][int(lag[:-1])] = values
            else:
                params[key] = values[0] if len(values) == 1 else values
    if not header:
        raise BenchError(f"{path} is empty")
    for key in ("phase", "rotation", "offset", "mute_offset", "slicer_offset", "term_cmp",
                "threshold_code", "threshold_mv", "tap_code", "tap2_mv", "tap3_mv", "tap4_mv"):
        if key not in params:
            raise BenchError(f"{path} has no '{key}'")
    return params


def cursor(params, lag, key="pulse_even"):
    """Pulse at the decision instant, interpolated between phases as the model does."""
    table = params[key]
    whole = int(params["phase"])
    part = params["phase"] - whole
    here = table.get(lag, [0.0] * PHASES)[whole]
    if whole + 1 < PHASES:
        after = table.get(lag, [0.0] * PHASES)[whole + 1]
    else:
        after = table.get(lag + 1, [0.0] * PHASES)[0]
    return here + part * (after - here)


def code_of(mv, codes, values):
    """Inverse of a rising code-to-millivolt curve, linear between its points."""
    pairs = list(zip(values, codes))
    if any(b[0] <= a[0] for a, b in zip(pairs, pairs[1:])):
        raise BenchError("a code curve does not rise")
    if not pairs[0][0] <= mv <= pairs[-1][0]:
        raise BenchError(f"{mv} mV lies outside its code curve")
    for (v0, c0), (v1, c1) in zip(pairs, pairs[1:]):
        if v0 <= mv <= v1:
            return c0 + (c1 - c0) * (mv - v0) / (v1 - v0)
    raise BenchError("unreachable")


def threshold_codes(params, mv):
    return code_of(mv, params["threshold_code"], params["threshold_mv"]) - \
        code_of(0.0, params["threshold_code"], params["threshold_mv"])


def tap_codes(params, k, mv):
    return code_of(mv, params["tap_code"], params[f"tap{k}_mv"]) - \
        code_of(0.0, params["tap_code"], params[f"tap{k}_mv"])


def term_search(table):
    """The termination rule: each bit from the top, kept while the comparator reads 1."""
    if len(table) != 32:
        raise BenchError("term_cmp needs 32 values")
    code = 0
    for bit in (16, 8, 4, 2, 1):
        if table[code | bit]:
            code |= bit
    failed = (code == 31 and table[code]) or (code == 0 and not table[code])
    return code, bool(failed)


def expected_trims(params):
    """Codes that put each slicer's threshold at its muted summer's output."""
    mute = params["mute_offset"]
    own = params["slicer_offset"]
    sides = [0, 0, 1, 1, 0]
    return [code_of(mute[s] - v, params["threshold_code"], params["threshold_mv"])
            for s, v in zip(sides, own)]


def parse_log(text, name):
    """'code NAME = NUMBER' and 'check NAME = 0|1' lines of one run."""
    log = {"codes": {}, "checks": [], "finished": False, "out_of_time": False}
    for line in text.splitlines():
        if line.startswith("code ") or line.startswith("check "):
            kind, _, rest = line.partition(" ")
            key, sep, value = rest.partition(" = ")
            try:
                number = float(value)
            except ValueError:
                raise BenchError(f"unreadable line '{line}'")
            if not sep:
                raise BenchError(f"unreadable line '{line}'")
            if kind == "code":
                log["codes"][key.strip()] = number
            else:
                if number not in (0.0, 1.0):
                    raise BenchError(f"check line '{line}' is neither 0 nor 1")
                log["checks"].append((key.strip(), number == 1.0))
        elif line == f"logic_tb: case {name} finished":
            log["finished"] = True
        elif line == f"logic_tb: case {name} ran out of time":
            log["out_of_time"] = True
    if not (log["finished"] or log["out_of_time"]):
        raise BenchError("the run ended without its closing line")
    return log


def judge(log, params, case):
    """Every check of one case; CASE holds must, may, trained, cal_failure, near_full_scale, clamped."""
    results = Results()
    for name, passed in log["checks"]:
        results.check(name, passed)
    if log["out_of_time"]:
        results.check("sequence_ended", False, "no done within the bench's time limit")
        return results
    codes = log["codes"]

    def code(key):
        if key not in codes:
            raise BenchError(f"the log has no '{key}'")
        return codes[key]

    # failure bits
    bits = int(code("failures"))
    shown = {FAILURE_BITS[i] for i in range(len(FAILURE_BITS)) if bits >> i & 1}
    must = set(case.get("must", []))
    may = set(case.get("may", []))
    results.check("failure_bits", must <= shown and shown <= must | may,
                  f"shown {sorted(shown) or 'none'}, expected {sorted(must) or 'none'}")
    if case.get("cal_failure"):
        if case["cal_failure"] in shown:
            results.reported += 1

    # termination and offsets
    term, _ = term_search([int(v) for v in params["term_cmp"]])
    results.check("term_code", code("term") == term, f"{code('term'):.0f}, rule gives {term}")
    for slicer, target in zip(SLICERS, expected_trims(params)):
        value = code(f"trim_{slicer}")
        if f"offset_{slicer}" in shown:
            results.check(f"trim_{slicer}", value == 0, f"{value:.0f} after a failed search, nominal 0")
        else:
            results.check(f"trim_{slicer}", abs(value - target) <= TRIM_TOLERANCE,
                          f"{value:.0f}, expected {target:.1f} +- {TRIM_TOLERANCE}")
    if "align" not in shown:
        results.check("rotation", code("rotation") == params["rotation"],
                      f"{code('rotation'):.0f}, model {params['rotation']:.0f}")
        pattern = 1 if case.get("victim", "prbs7") == "prbs31" else 0
        results.check("pattern", code("pattern31") == pattern,
                      f"PRBS{31 if code('pattern31') else 7} found")

    if not case.get("trained", True):
        return results

    # training
    results.check("train_time", code("train_us") <= TRAIN_LIMIT_US, f"{code('train_us'):.1f} us")
    results.check("checker_errors", code("checker_errors") == 0, f"{code('checker_errors'):.0f}")
    results.check("bench_errors", code("bench_errors") == 0 and code("bench_words") >= MIN_WORDS,
                  f"{code('bench_errors'):.0f} in {code('bench_words'):.0f} words")
    results.check("checker_locked", code("locked") == 1)
    results.check("sum_not_clamped", code("sum_clamped") == 0)
    h1 = threshold_codes(params, cursor(params, 1))
    results.check("h1", abs(code("h1") - h1) <= H1_TOLERANCE,
                  f"{code('h1'):.0f}, pulse {h1:.1f} +- {H1_TOLERANCE}")
    dlev = threshold_codes(params, cursor(params, 0))
    results.check("dlev", abs(code("dlev") - dlev) <= DLEV_TOLERANCE,
                  f"{code('dlev'):.0f}, pulse {dlev:.1f} +- {DLEV_TOLERANCE}")
    for k in (2, 3, 4):
        mv = cursor(params, k)
        value = code(f"tap{k}")
        if k in case.get("clamped", []):
            results.check(f"tap{k}", abs(value) == TAP_LIMIT and (value > 0) == (mv > 0),
                          f"{value:.0f} at the clamp, pulse {mv:+.1f} mV")
        else:
            target = tap_codes(params, k, mv)
            results.check(f"tap{k}", abs(value - target) <= TAP_TOLERANCE,
                          f"{value:.0f}, pulse {target:.1f} +- {TAP_TOLERANCE}")
        if abs(mv) >= SIGN_FLOOR_MV and (value > 0) != (mv > 0):
            results.sign_errors += 1
            results.lines.append(f"tap{k} sign differs from the pulse's {mv:+.1f} mV")
    if case.get("near_full_scale"):
        results.check("error_threshold_near_full_scale", code("thr_x") >= 0.9 * ERROR_LIMIT,
                      f"thr_x {code('thr_x'):.0f} of {ERROR_LIMIT}")
    return results
