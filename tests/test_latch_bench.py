"""Tests of the latch bench: its readings, the rule on walked counts, and the figure."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("latch_bench", ROOT / "benches" / "latch.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PS = 1e-12
MV = 1e-3


def clock(shift, end=2e-9, step=0.5 * PS):
    """CK8 as a differential square, 20 ps edges, falling first at CK_START + UI."""
    t = np.arange(0, end, step)
    phase = (t - bench.CK_START - shift) / bench.UI
    v = np.where(np.floor(phase) % 2 == 0, 0.4, -0.4)
    v = np.where(t < bench.CK_START + shift, 0.4, v)
    return t, v


def latch_output(t, closings, reopenings, signs, tau=6 * PS, start=1 * MV):
    """A latch that regenerates from START at each closing edge and tracks zero again
    once it reopens."""
    v = np.zeros_like(t)
    for c, r, s in zip(closings, reopenings, signs):
        on = (t >= c) & (t < r)
        v[on] = s * np.minimum(start * np.exp((t[on] - c) / tau), 0.3)
    return v


# ---- reading the decisions

@pytest.mark.parametrize("shift", [0.0, 17 * PS, -13 * PS])
def test_reopening_follows_the_measured_clock(shift):
    t, v = clock(shift)
    closing = bench.timing.crossings(t, v, 0.0, rising=False)[2:5]
    ends = bench.reopening(t, v, "e", closing)
    assert ends == pytest.approx(closing + bench.UI, abs=1 * PS)


def test_reopening_of_phase_o_is_a_falling_edge():
    t, v = clock(0.0)
    closing = bench.timing.crossings(t, v, 0.0, rising=True)[1:3]
    ends = bench.reopening(t, v, "o", closing)
    assert ends == pytest.approx(closing + bench.UI, abs=1 * PS)


def test_a_missing_reopening_edge_stops():
    t, v = clock(0.0)
    with pytest.raises(bench.BenchError):
        bench.reopening(t, v, "e", [t[-1] - 10 * PS])


@pytest.mark.parametrize("shift", [0.0, 15 * PS])
def test_hold_end_reads_a_slow_decision_that_50_ps_misses(shift):
    t, ck = clock(shift)
    closing = bench.timing.crossings(t, ck, 0.0, rising=False)[2:6]
    signs = [1, -1, 1, -1]
    w = {"time": t, "v(cksp)": ck / 2, "v(cksn)": -ck / 2,
         "v(a)": latch_output(t, closing, closing + bench.UI, signs, tau=5 * PS,
                              start=0.5e-6),
         "v(b)": np.zeros_like(t)}
    assert np.abs(bench.read(w, "a", "b", closing + 50 * PS)).min() < bench.WEAK
    late = bench.at_hold_end(w, "e", ("a", "b"), closing)
    assert np.sign(late) == pytest.approx(signs)
    assert np.abs(late).min() > bench.WEAK


def test_hold_end_of_a_shifted_instant_differs():
    # read on the nominal instant while the clock runs 40 ps late, the same latch is
    # read before it has resolved
    t, ck = clock(40 * PS)
    closing = bench.timing.crossings(t, ck, 0.0, rising=False)[2:4]
    w = {"time": t, "v(cksp)": ck / 2, "v(cksn)": -ck / 2,
         "v(a)": latch_output(t, closing, closing + bench.UI, [1, -1], tau=5 * PS,
                              start=0.5e-6),
         "v(b)": np.zeros_like(t)}
    nominal = closing - 40 * PS
    assert np.abs(bench.read(w, "a", "b", nominal + bench.UI - bench.READ_BEFORE)).min() \
        < bench.WEAK
    assert np.abs(bench.at_hold_end(w, "e", ("a", "b"), closing)).min() > bench.WEAK


def test_a_read_past_the_run_stops():
    t, ck = clock(0.0)
    w = {"time": t, "v(a)": np.zeros_like(t), "v(b)": np.zeros_like(t)}
    with pytest.raises(bench.BenchError, match="outside"):
        bench.read(w, "a", "b", [t[-1] + 10 * PS])


@pytest.mark.parametrize("broken", ["weak", "nan", "empty"])
def test_an_undecided_or_missing_output_stops(broken):
    values = {"weak": [0.3, -0.3, 5 * MV], "nan": [0.3, np.nan], "empty": []}[broken]
    with pytest.raises(bench.BenchError):
        bench.decisions(values, "test")


# ---- ramps

def ramp_outputs(inputs, trip, slow_within=0.0):
    """Decided outputs of a latch whose trip is TRIP; within SLOW_WITHIN of it, still weak."""
    v = np.where(inputs > trip, 0.3, -0.3)
    near = np.abs(inputs - trip) < slow_within
    v[near] = np.sign(v[near]) * 5 * MV
    return v


@pytest.mark.parametrize("offset", [3.3 * MV, -3.3 * MV, 11.7 * MV])
@pytest.mark.parametrize("direction", [1, -1])
def test_ramp_trip_reads_an_offset_threshold(offset, direction):
    inputs = np.linspace(-14, 14, 18)[::direction] * MV
    trips = bench.ramp_trip(inputs, ramp_outputs(inputs, offset), "test")
    assert trips == pytest.approx((offset,), abs=0.85 * MV)


def test_ramp_trip_leaves_out_a_weak_sample_at_the_trip():
    inputs = np.linspace(-14, 14, 18) * MV
    outputs = ramp_outputs(inputs, 0.9 * MV, slow_within=1.0 * MV)
    assert bench.ramp_trip(inputs, outputs, "test") == pytest.approx((0.9 * MV,), abs=1.7 * MV)


def test_a_few_undecided_outputs_are_left_out_and_many_stop():
    inputs = np.linspace(-14, 14, 18) * MV
    outputs = ramp_outputs(inputs, -2 * MV)
    outputs[[1, 12]] = [-4 * MV, 6 * MV]
    assert bench.ramp_trip(inputs, outputs, "test") == pytest.approx((-2 * MV,), abs=0.85 * MV)
    outputs[[3, 5, 13]] = 3 * MV
    with pytest.raises(bench.BenchError, match="outputs under"):
        bench.ramp_trip(inputs, outputs, "test")


@pytest.mark.parametrize("broken", ["stuck", "nan", "short", "few", "against"])
def test_ramp_trip_stops_on_a_stuck_or_garbled_ramp(broken):
    inputs = np.linspace(-14, 14, 18) * MV
    outputs = ramp_outputs(inputs, 0.0)
    if broken == "stuck":
        outputs[:] = 0.3
    elif broken == "nan":
        outputs[4] = np.nan
    elif broken == "short":
        outputs = outputs[:-1]
    elif broken == "few":
        inputs, outputs = inputs[8:11], outputs[8:11]
    else:
        outputs = -outputs        # a swapped output pair
    with pytest.raises(bench.BenchError):
        bench.ramp_trip(inputs, outputs, "test")


def test_a_decision_kicked_back_by_its_neighbours_gives_three_trips():
    inputs = np.linspace(14, -14, 18) * MV
    outputs = ramp_outputs(inputs, -3 * MV)            # turns to zero at -3 mV
    outputs[8] = -0.3                                  # turned early, then kicked back
    trips = bench.ramp_trip(inputs, outputs, "test")
    assert len(trips) == 3 and trips[-1] == pytest.approx(-3 * MV, abs=0.85 * MV)
    assert bench.residual(0.0, trips, (0.0,)) == pytest.approx(max(abs(t) for t in trips))
    outputs[[12, 14]] = 0.3
    with pytest.raises(bench.BenchError, match="turns"):
        bench.ramp_trip(inputs, outputs, "test")


def test_a_ramp_short_of_its_span_stops():
    bench.check_span(np.linspace(-13.5, 13.6, 18) * MV, bench.RAMP_HALF, "test")
    with pytest.raises(bench.BenchError, match="short"):
        bench.check_span(np.linspace(-7, 7, 18) * MV, bench.RAMP_HALF, "test")



# ---- the wider ramp

GAIN = {"e": -2.75, "o": -2.6}
LEVEL = {"e": 13.6 * MV, "o": -6.1 * MV}


def fake_ramp(plan, trips):
    """Waveforms of a ramp run: each summer at its held level plus its gain times its tap
    input, and each slicer's own output deciding, over its hold, whether the summer lay
    over its level plus TRIPS[name] at the closing edge."""
    end = plan.end + 0.2e-9
    t, ck = clock(0.0, end=end, step=1 * PS)
    w = {"time": t, "v(cksp)": ck / 2, "v(cksn)": -ck / 2}
    summer = {}
    for phase, (p, n) in bench.SUMMER.items():
        points = sorted(plan.d2[phase])
        summer[phase] = LEVEL[phase] + GAIN[phase] * np.interp(t, *zip(*points))
        w[f"v({p})"], w[f"v({n})"] = summer[phase], np.zeros_like(t)
    for name in bench.SLICERS:
        phase = bench.PHASE[name]
        own = np.full_like(t, -0.15)
        for m in range(int(end / bench.PERIOD) + 2):
            closing = bench.sample_time(phase, m)
            over = np.interp(closing, t, summer[phase]) > LEVEL[phase] + trips[name]
            own[(t >= closing) & (t < closing + bench.UI)] = 0.15 if over else -0.15
        p, n = bench.OWN[name]
        w[f"v({p})"], w[f"v({n})"] = own / 2, -own / 2
    return w


def model_ramp(trips, calls):
    def ramp(samples, names):
        calls.append((samples, list(names)))
        plan = bench.ramp_plan({n: -3 for n in bench.SLICERS}, GAIN, samples)
        return bench.read_ramps(fake_ramp(plan, trips), plan, samples, names)
    return ramp


def test_the_wider_ramp_keeps_the_slope_per_ui():
    slopes = []
    for samples in bench.RAMP_SAMPLES:
        plan = bench.ramp_plan({n: -3 for n in bench.SLICERS}, GAIN, samples)
        for p in "eo":
            (a, low), (b, high) = plan.d2[p][-3:-1]
            slopes.append((high - low) * GAIN[p] / (b - a) * bench.UI)
            assert len(plan.reads[f"ramp_{p}"][p]) == 2 * samples
    assert slopes == pytest.approx([slopes[0]] * len(slopes), rel=1e-9)
    assert slopes[0] == pytest.approx(bench.RAMP_SLOPE, rel=1e-9)
    assert [bench.ramp_half(n) for n in bench.RAMP_SAMPLES] == pytest.approx([14 * MV, 30 * MV])


@pytest.mark.parametrize("trip", [15 * MV, -15.5 * MV, -28 * MV])
def test_a_trip_beyond_the_first_ramp_is_found_by_the_wider_one(trip):
    trips = {"ep": 3.1 * MV, "en": -8.2 * MV, "op": 0.4 * MV, "on": 10.9 * MV, "x": trip}
    calls = []
    found = bench.ramp_trips(model_ramp(trips, calls))
    assert calls == [(18, list(bench.SLICERS)), (38, ["x"])]
    step = 2 * bench.ramp_half(38) / 37
    for name in bench.SLICERS:
        level = LEVEL[bench.PHASE[name]]
        up, down = found[name]
        assert up[0] - level == pytest.approx(trips[name], abs=step / 2 + 0.01 * MV)
        assert down[0] - level == pytest.approx(trips[name], abs=step / 2 + 0.01 * MV)
        assert bench.residual(level, up, down) < abs(trips[name]) + step / 2 + 0.01 * MV


def test_trips_within_the_first_ramp_take_no_wider_one():
    calls = []
    trips = {"ep": 3.1 * MV, "en": -8.2 * MV, "op": 0.4 * MV, "on": 10.9 * MV, "x": -13 * MV}
    found = bench.ramp_trips(model_ramp(trips, calls))
    assert calls == [(18, list(bench.SLICERS))]
    assert found["x"][0][0] - LEVEL["e"] == pytest.approx(-13 * MV, abs=1 * MV)


@pytest.mark.parametrize("trip", [31 * MV, -30.5 * MV, 200 * MV])
def test_a_trip_beyond_every_ramp_fails(trip):
    trips = {"ep": 3.1 * MV, "en": trip, "op": 0.4 * MV, "on": 10.9 * MV, "x": 1 * MV}
    calls = []
    with pytest.raises(bench.BeyondRamp, match="E-"):
        bench.ramp_trips(model_ramp(trips, calls))
    assert calls == [(18, list(bench.SLICERS)), (38, ["en"])]


def test_a_ramp_that_reads_too_few_slicers_or_samples_fails():
    with pytest.raises(bench.BenchError, match="not"):
        bench.ramp_trips(lambda samples, names: {})
    plan = bench.ramp_plan({n: -3 for n in bench.SLICERS}, GAIN, 18)
    w = fake_ramp(plan, dict.fromkeys(bench.SLICERS, 0.0))
    with pytest.raises(bench.BenchError, match="samples"):
        bench.read_ramps(w, plan, 38)


# ---- the rule and the figure on a model latch

class ModelLatch:
    """A slicer whose centre lies at CENTRE + STEP x code, and whose trip sits MEMORY/2
    below the centre after a one and above it after a zero: it keeps its last decision."""

    def __init__(self, centre, step=2 * MV, memory=0.0, last=0):
        self.centre, self.step, self.memory, self.last = centre, step, memory, last

    def decide(self, x, code):
        trip = self.centre + self.step * code + (0.5 - self.last) * self.memory
        self.last = int(x > trip)
        return self.last


def trim_and_figure(latch, level):
    """The bench's chain on the model: code 0's count, a walk from the predicted stop,
    the rule, then a ramp up and a ramp down at the stop code."""
    ones_zero = latch.decide(level, 0)
    gain = 0.336
    front = gain * (level - latch.centre)
    predicted, direction = bench.predicted_stop(front, front - gain * latch.step * 64,
                                                ones_zero)
    start = bench.walk_start(predicted, direction, 100)
    walked = {}
    for i in range(bench.WALK_CODES):
        code = start + i * direction
        walked[code] = latch.decide(level, code)
    stop = bench.run_rule(ones_zero, walked, 100, "model")
    half = bench.RAMP_SAMPLES[0]
    up_inputs = level + np.linspace(-bench.RAMP_HALF, bench.RAMP_HALF, half)
    down_inputs = up_inputs[::-1]
    up = bench.ramp_trip(up_inputs, [0.3 if latch.decide(x, stop) else -0.3
                                     for x in up_inputs], "model up")
    down = bench.ramp_trip(down_inputs, [0.3 if latch.decide(x, stop) else -0.3
                                         for x in down_inputs], "model down")
    assert len(up) == 1 and len(down) == 1
    return stop, bench.residual(level, up, down)


@pytest.mark.parametrize("centre", [-37.3 * MV, 5.1 * MV, 48.6 * MV])
def test_a_latch_without_memory_trims_within_a_step(centre):
    stop, figure = trim_and_figure(ModelLatch(centre), 13.6 * MV)
    assert abs(centre + 2 * MV * stop - 13.6 * MV) <= 2 * MV
    assert figure <= 2 * MV + bench.RAMP_HALF / (bench.RAMP_SAMPLES[0] - 1)


@pytest.mark.parametrize("centre", [-37.3 * MV, 5.1 * MV, 48.6 * MV])
def test_a_latch_with_memory_raises_the_figure(centre):
    _, clean = trim_and_figure(ModelLatch(centre), 13.6 * MV)
    stop, figure = trim_and_figure(ModelLatch(centre, memory=9 * MV), 13.6 * MV)
    # the rule meets the trip on the sticky side and stops up to half the memory past
    # the centre; the ramp the other way finds the trip a whole memory from there
    assert figure > 6 * MV
    assert figure > clean + 5 * MV
    _, half = trim_and_figure(ModelLatch(centre, memory=4.5 * MV), 13.6 * MV)
    assert clean < half < figure


def test_a_mean_of_the_two_trips_would_hide_the_memory():
    latch = ModelLatch(5.1 * MV, memory=9 * MV)
    stop, figure = trim_and_figure(latch, 13.6 * MV)
    centre = latch.centre + latch.step * stop       # the mean of its two trips
    assert abs(centre - 13.6 * MV) < 6 * MV < figure


def test_the_rule_stops_where_the_walk_turns():
    # zeros from code 0 down to -8 (the codes between 0 and the walk's first, -3,
    # decide as code 0), ones from -9: the last code on code 0's side is kept on a tie
    walked = {c: int(c <= -9) for c in range(-3, -3 - bench.WALK_CODES, -1)}
    assert bench.run_rule(0, walked, 100, "test") == -8
    walked = {c: int(c < 11) for c in range(1, 1 + bench.WALK_CODES)}
    assert bench.run_rule(1, walked, 100, "test") == 10


def test_a_walk_that_starts_past_the_stop_is_moved_toward_code_0():
    walked = {c: 0 for c in range(12, 12 + bench.WALK_CODES)}
    with pytest.raises(bench.OutsideWalk) as found:
        bench.run_rule(1, walked, 100, "test")
    # the stop lies between code 0 and the walk's first code
    assert found.value.start == 1 and found.value.length >= 12


def test_a_stuck_decision_never_stops_the_rule():
    walked = {c: 1 for c in range(5, 5 + bench.WALK_CODES)}
    with pytest.raises(bench.OutsideWalk) as found:
        bench.run_rule(1, walked, 100, "test")
    assert found.value.start > 5
    assert found.value.start + found.value.length - 1 > 5 + bench.WALK_CODES - 1
    # the probe saw the decision turn by code 64: the second walk ends a margin past it
    with pytest.raises(bench.OutsideWalk) as found:
        bench.run_rule(1, walked, 100, "test", turned=64)
    assert found.value.start + found.value.length - 1 == 64 + bench.TURN_MARGIN
    walked = {c: 1 for c in range(100 - bench.WALK_CODES + 1, 101)}
    with pytest.raises(bench.BenchError, match="trim fails"):
        bench.run_rule(1, walked, 100, "test")


def test_a_walk_the_wrong_way_stops():
    walked = {c: 0 for c in range(-1, -1 - bench.WALK_CODES, -1)}
    with pytest.raises(bench.BenchError, match="direction"):
        bench.run_rule(1, walked, 100, "test")


# ---- prediction from the front

def test_the_front_predicts_the_stop_on_the_rule_side():
    # the front output falls 0.7 mV per code and crosses zero at code 13.5
    stop, direction = bench.predicted_stop(9.45 * MV, 9.45 * MV - 0.7 * MV * 64, 1)
    assert direction == 1 and stop == pytest.approx(13.5)
    # the latch decides zero at code 0 against its front: the walk goes down from -1
    stop, direction = bench.predicted_stop(1.8 * MV, 1.8 * MV - 0.7 * MV * 64, 0)
    assert direction == -1 and stop == 0.0
    assert bench.walk_start(stop, direction, 100) == -1


def test_a_front_that_rises_with_the_code_stops():
    # the sign pair on swapped gates turns the threshold curve over
    with pytest.raises(bench.BenchError, match="does not fall"):
        bench.predicted_stop(1.8 * MV, 1.8 * MV + 0.7 * MV * 64, 1)


def test_the_walk_stays_inside_the_range():
    start = bench.walk_start(98, 1, 100)
    assert start + bench.WALK_CODES - 1 <= 100
    assert bench.walk_start(-195, -1, 200) - (bench.WALK_CODES - 1) >= -200


# ---- schedules

def test_the_walk_counts_after_each_code_has_settled():
    starts = {"ep": -1, "en": 7, "op": -2, "on": -1, "x": 1}
    direction = {"ep": -1, "en": 1, "op": -1, "on": -1, "x": 1}
    plan, end = bench.trim_plan(starts, direction)
    for name in bench.SLICERS:
        walked = [c for c in plan.counts if c.name == name and c.path == "own"]
        assert [c.code for c in walked] == [starts[name] + i * direction[name]
                                            for i in range(bench.WALK_CODES)]
        for count in walked:
            when = max(t for t, code in plan.codes[name] if code == count.code)
            first = bench.sample_time(bench.PHASE[name], count.samples[0])
            # a new sign waits for the sign bases; a step of one code leaves out a sample
            assert first - when >= min(bench.SIGN_SETTLE, bench.PERIOD + bench.UI / 2)
            assert len(count.samples) == bench.WINDOW
    assert end > plan.counts[-1].samples[0] * bench.PERIOD


def test_each_check_parks_the_other_phase_so_its_mux_passes_the_slicer():
    starts = {"ep": -1, "en": 7, "op": -2, "on": -1, "x": 1}
    direction = {"ep": -1, "en": 1, "op": -1, "on": -1, "x": 1}
    plan, _ = bench.trim_plan(starts, direction)
    checks = [c for c in plan.counts if c.path == "check"]
    assert [c.name for c in checks] == ["ep", "en", "op", "on"]
    for c in checks:
        at = bench.sample_time(bench.PHASE[c.name], c.samples[0])
        other = [n for n in ("ep", "en", "op", "on") if bench.PHASE[n] != bench.PHASE[c.name]]
        # parked at -PARK the other phase decides ones and selects the +h1 slicer
        expected = -bench.PARK if c.name in ("ep", "op") else bench.PARK
        assert all(plan.code_at(n, at) == expected for n in other)
        # the +h1 slicer decides ones, the -h1 slicer zeros
        plus = "ep" if bench.PHASE[c.name] == "e" else "op"
        assert plan.code_at(plus, at) == -bench.PARK
        assert plan.code_at(bench.PARTNER[plus], at) == bench.PARK


def test_the_ramp_reads_the_held_level_before_it_moves():
    plan = bench.ramp_plan({n: -3 for n in bench.SLICERS}, {"e": -2.75, "o": -2.6})
    for p in "eo":
        held_end = bench.sample_time(p, plan.reads["held"][p][-1])
        assert min(t for t, v in plan.d2[p] if v != 0.0) > held_end
        ramp = plan.reads[f"ramp_{p}"][p]
        assert len(ramp) == 2 * bench.RAMP_SAMPLES[0]
    assert plan.end > bench.sample_time("e", plan.reads["ramp_e"]["e"][-1]) + bench.UI


def test_the_probe_reads_do_not_overlap_a_change():
    plan = bench.probe_plan()
    changes = [t for t, _ in plan.d2["e"][1:]] + [t for t, _ in plan.codes["ep"][1:]]
    for label in ("zero", "delta", "probe"):
        for p in "eo":
            for m in plan.reads[label][p]:
                t = bench.sample_time(p, m)
                assert all(t < c or t - c >= bench.CODE_SETTLE - bench.EDGE
                           for c in changes)


# ---- the walk's waveforms

def fake_walk(plan, decide, mux_fault=None):
    """Waveforms of a walk run: each slicer's own output holds DECIDE(name, code) from
    its closing edge to its reopening; each mux output follows the slicer its parked
    partner phase selects (the +h1 slicer unless the other phase sits at +PARK)."""
    end = plan.end + 0.2e-9
    t, ck = clock(0.0, end=end, step=1 * PS)
    w = {"time": t, "v(cksp)": ck / 2, "v(cksn)": -ck / 2}
    for p, n in bench.SUMMER.values():
        w[f"v({p})"] = np.full_like(t, 13.6 * MV)
        w[f"v({n})"] = np.zeros_like(t)
    own = {n: np.full_like(t, -0.15) for n in bench.SLICERS}
    for name in bench.SLICERS:
        phase = bench.PHASE[name]
        for m in range(int(end / bench.PERIOD) + 2):
            closing = bench.sample_time(phase, m)
            code = plan.code_at(name, closing - bench.UI)
            on = (t >= closing) & (t < closing + bench.UI)
            own[name][on] = 0.15 if decide(name, code) else -0.15
    mux = {}
    for phase, (plus, minus) in (("e", ("ep", "en")), ("o", ("op", "on"))):
        other = "op" if phase == "e" else "ep"
        # the parked phase turns its decisions about 0.3 ns after its code
        chosen = np.where([plan.code_at(other, x - 0.3e-9) == bench.PARK for x in t],
                          own[minus], own[plus])
        mux[phase] = np.interp(t - 60 * PS, t, chosen)
    mux["x"] = np.interp(t - 60 * PS, t, own["x"])
    if mux_fault == "stuck":
        mux["e"][:] = 0.3
    elif mux_fault == "swapped":
        mux["e"] = -mux["e"]
    for name in bench.SLICERS:
        p, n = bench.OWN[name]
        w[f"v({p})"], w[f"v({n})"] = own[name] / 2, -own[name] / 2
    for key, (p, n) in (("e", bench.MUX["ep"]), ("o", bench.MUX["op"]), ("x", bench.MUX["x"])):
        w[f"v({p})"], w[f"v({n})"] = mux[key], -mux[key]
    return w


def stair(turn, direction):
    """Ones on code 0's side of TURN for a walk up, zeros for a walk down; full scale
    decides as a threshold at +-200 mV would."""
    def decide(name, code):
        if abs(code) == bench.PARK:
            return int(code < 0)
        return int(code < turn[name]) if direction[name] > 0 else int(code <= turn[name])
    return decide


STARTS = {"ep": -1, "en": 7, "op": -2, "on": -1, "x": 1}
DIRECTION = {"ep": -1, "en": 1, "op": -1, "on": -1, "x": 1}
TURN = {"ep": -9, "en": 11, "op": -20, "on": -21, "x": 14}


def test_walk_counts_read_from_consistent_waveforms():
    plan, end = bench.trim_plan(STARTS, DIRECTION)
    plan.end = end + bench.TAIL
    w = fake_walk(plan, stair(TURN, DIRECTION))
    counts, levels, weak = bench.read_walks(w, plan)
    assert not any(weak.values())
    assert counts["en"][10] == 1 and counts["en"][11] == 0
    assert counts["ep"][-8] == 0 and counts["ep"][-9] == 1
    assert levels["x"] == pytest.approx(13.6 * MV)


@pytest.mark.parametrize("fault", ["stuck", "swapped"])
def test_a_stuck_or_swapped_mux_fails_the_walk(fault):
    plan, end = bench.trim_plan(STARTS, DIRECTION)
    plan.end = end + bench.TAIL
    w = fake_walk(plan, stair(TURN, DIRECTION), mux_fault=fault)
    with pytest.raises(bench.BenchError, match="mux"):
        bench.read_walks(w, plan)


def test_a_walk_cut_short_fails():
    plan, end = bench.trim_plan(STARTS, DIRECTION)
    plan.end = end + bench.TAIL
    w = fake_walk(plan, stair(TURN, DIRECTION))
    keep = w["time"] < end - 1e-9
    short = {k: v[keep] for k, v in w.items()}
    with pytest.raises(bench.BenchError):
        bench.read_walks(short, plan)


def test_a_stuck_slicer_output_fails_the_bench_chain():
    plan, end = bench.trim_plan(STARTS, DIRECTION)
    plan.end = end + bench.TAIL
    turn = dict(TURN, op=-200)    # O+ never turns over its walk
    w = fake_walk(plan, stair(turn, DIRECTION))
    counts, _, _ = bench.read_walks(w, plan)
    with pytest.raises(bench.BenchError):
        bench.run_rule(0, counts["op"], 100, "test")


def test_a_slow_decision_counts_only_near_the_stop():
    # sample 4 at typ: slicer E+ at -10.2 mV at the end of its hold where its trip met
    # the held input; the retime latch took it as a zero. At slow such outputs lay up to
    # four codes from the stop.
    assert list(bench.decisions([0.15, -10.2 * MV], "test", weak_ok=True)) == [1, 0]
    bench.check_weak([7], 7, "test")
    bench.check_weak([9, 11], 7, "test")
    for codes in ([-1], [1, 2, 3, 4, 5, 6], [-7]):
        with pytest.raises(bench.BenchError, match="away from the stop"):
            bench.check_weak(codes, 7, "test")


# ---- held level, settings, deck

def test_runs_of_one_sample_hold_the_same_level():
    held = {"e": 13.58 * MV, "o": -6.1 * MV}
    bench.check_held([held, {"e": 13.3 * MV}, {"o": -6.17 * MV}], "test")
    for moved in ({"e": 3.5 * MV}, {"o": 4.0 * MV}, {"e": float("nan")}):
        with pytest.raises(bench.BenchError, match="held level"):
            bench.check_held([held, moved], "test")


def test_missing_inputs_or_run_folder_stop(tmp_path, monkeypatch):
    header = tmp_path / "h.spice"
    netlist = tmp_path / "n.spice"
    header.write_text("* h\n")
    netlist.write_text("* n\n")
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_VCC": "2.5"}
    for name, value in env.items():
        monkeypatch.setenv(name, value)
    assert bench.settings()["folder"] == tmp_path
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    with pytest.raises(bench.BenchError, match="run folder"):
        bench.settings()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VCC", "2.5V")
    with pytest.raises(bench.BenchError):
        bench.settings()
    monkeypatch.delenv("SIGNOFF_VCC")
    with pytest.raises(bench.BenchError, match="SIGNOFF_VCC"):
        bench.settings()
    header.write_text("")
    monkeypatch.setenv("SIGNOFF_VCC", "2.5")
    with pytest.raises(bench.BenchError, match="empty"):
        bench.settings()


def test_each_summer_takes_its_own_tap_input_and_every_slicer_its_code():
    cfg = {"vdd": 1.2, "header": Path("h.spice"), "netlist": Path("n.spice")}
    codes = {name: [(0.0, 0), (0.05e-9, -5)] for name in bench.SLICERS}
    text = bench.deck(cfg, codes, {"e": [(0.0, 0.01)], "o": [(0.0, -0.02)]}, 1e-9,
                      bench.probe_list(), "w.txt")
    assert "Vd2e d2se 0 PWL(0.00000e+00 0.010000 1.00000e-09 0.010000)" in text
    assert "XSUME inp inn sep sen d2pe d2ne d2pe d2ne d2pe d2ne" in text
    assert "XSUMO inp inn sop son d2po d2no d2po d2no d2po d2no" in text
    # code -5: bits 0 and 2 and the sign pin go high 50 ps in
    assert "Vc_thr_op8 thr_op8 0 PWL(0.00000e+00 0.000000 5.00000e-11 0.000000 " \
           "7.00000e-11 1.200000" in text
    assert "Vc_thr_op1 thr_op1 0 PWL(0.00000e+00 0.000000 1.00000e-09 0.000000)" in text
    assert "v(xpo.fbp)" in text and "v(xrp)" in text


def test_an_out_of_range_code_stops():
    with pytest.raises(bench.BenchError):
        bench.code_bits(256)
