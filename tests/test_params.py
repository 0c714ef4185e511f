"""Tests of the model parameter measurement: fits, tables, parsing and choices."""
import re

import numpy as np
import pytest

from korspec import params, prbs
from korspec.fit import Fit

UI = params.UI


def pulse_shape(t):
    """A pulse with a pre-cursor, a peak 1.2 UI after its bit starts and a signed tail."""
    return (0.25 * np.exp(-((t - 1.2 * UI) / (0.55 * UI)) ** 2)
            - 0.02 * np.exp(-((t - 3.1 * UI) / (0.8 * UI)) ** 2))


def crosstalk_shape(t):
    return 0.01 * np.exp(-((t - 0.9 * UI) / (0.4 * UI)) ** 2) \
        - 0.012 * np.exp(-((t - 1.6 * UI) / (0.4 * UI)) ** 2)


def waveform(bits=220, delay=0.0, latency=12.3 * UI, start=params.START):
    """A linear channel's output: every bit's pulse, LATENCY after it is sent."""
    victim = prbs.prbs7(bits, seed=params.PRBS_SEED)
    aggressor = prbs.prbs(params.AGGRESSOR_ORDER, bits, seed=params.AGGRESSOR_SEED)
    t = np.arange(0, start + (bits + 2) * UI, 0.5e-12)
    v = np.zeros_like(t)
    for n in range(bits):
        v += (2.0 * victim[n] - 1) * pulse_shape(t - start - n * UI - latency)
        v += (2.0 * aggressor[n] - 1) * crosstalk_shape(t - start - n * UI - latency - delay)
    return t, v, victim, aggressor


def front_waves(start, common=2.2, odd_gain=1.0):
    """Summer outputs of the front-end run on the analytic channel, each side about
    COMMON; summer O's pulse scaled by ODD_GAIN."""
    t, v, victim, aggressor = waveform(bits=params.FRONT_BITS, start=start)
    clock = 0.2 * np.sin(np.pi * t / UI)
    w = {"time": t, "v(sep)": common + v / 2, "v(sen)": common - v / 2,
         "v(sop)": common + odd_gain * v / 2, "v(son)": common - odd_gain * v / 2,
         "v(cksp)": 2.0 + clock, "v(cksn)": 2.0 - clock}
    return w, victim, aggressor


def test_fit_front_reads_the_run_from_its_start():
    w, victim, aggressor = front_waves(params.FRONT_START, odd_gain=0.8)
    found = params.fit_front(w, victim, aggressor)
    # the pulse peaks 13.5 UI after its bit, so the fitted UI starts 8 sixteenths before
    assert found["first"] == 13 * 16 - 8
    assert found["common"]["even"] == pytest.approx(2.2, abs=1e-3)
    even, _ = params.model_tables(found["first"], found["summers"]["even"])
    odd, _ = params.model_tables(found["first"], found["summers"]["odd"])
    for lag, row in even.items():
        for phase, value in enumerate(row):
            expected = pulse_shape((lag + phase / 16) * UI - 12.3 * UI)
            assert value == pytest.approx(expected, abs=5e-5), (lag, phase)
            assert odd[lag][phase] == pytest.approx(0.8 * value, abs=5e-5)
    # the same waves started at the channel run's START land 9.6 UI late
    late, _, _ = front_waves(params.START)
    assert params.fit_front(late, victim, aggressor)["first"] != found["first"]


def test_fit_front_refuses_a_short_run():
    w, victim, aggressor = front_waves(params.FRONT_START)
    short = {key: value[: value.size // 4] for key, value in w.items()}
    with pytest.raises(params.ParamsError):
        params.fit_front(short, victim, aggressor)


def test_sign_magnitude():
    assert params.sign_magnitude(5, 6) == [1, 0, 1, 0, 0, 0, 0]
    assert params.sign_magnitude(-5, 6) == [1, 0, 1, 0, 0, 0, 1]
    assert params.sign_magnitude(0, 8) == [0] * 9
    with pytest.raises(params.ParamsError):
        params.sign_magnitude(64, 6)


def test_crossing():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    assert params.crossing(x, np.array([-3.0, -1.0, 1.0, 3.0])) == pytest.approx(1.5)
    assert params.crossing(x, np.array([2.0, 1.0, -1.0, -2.0])) == pytest.approx(1.5)
    assert params.crossing(x, np.array([1.0, 2.0, 3.0, 4.0])) is None
    with pytest.raises(params.ParamsError):
        params.crossing(x, np.array([1.0, np.nan, 3.0, 4.0]))


def test_model_tables_hold_the_pulse_at_its_instants():
    t, v, victim, aggressor = waveform()
    first = 196
    sixteenths = first + np.arange(16)
    shifts = [int(s // 16) - first // 16 for s in sixteenths]
    fits = params.phase_fits(t, v, victim, aggressor, sixteenths * UI / 16, 24, pre=1, post=6,
                             aggressor_lags=(-2, 6), shifts=shifts)
    table, crosstalk = params.model_tables(first, fits)
    assert min(table) == 11 and max(table) == 18
    for lag, row in table.items():
        for phase, value in enumerate(row):
            expected = pulse_shape((lag + phase / 16) * UI - 12.3 * UI)
            assert value == pytest.approx(expected, abs=2e-5), (lag, phase)
    for lag, row in crosstalk.items():
        for phase, value in enumerate(row):
            expected = crosstalk_shape((lag + phase / 16) * UI - 12.3 * UI)
            assert value == pytest.approx(expected, abs=2e-5), (lag, phase)
    assert max(f.residual for f in fits) < 1e-4


def test_bulk_delay_finds_the_latency():
    t, v, victim, _ = waveform(latency=12.3 * UI)
    delay = params.bulk_delay(t, v, victim)
    # the window of one UI that starts at DELAY holds the pulse's peak (12.3 + 1.2 UI)
    assert delay <= 13.5 * UI < delay + UI


def fits_with(crosstalk_by_offset, cursor_by_offset):
    return [Fit(victim={0: c}, aggressor={0: x, 1: -x / 2}, offset=0.0, residual=0.0, samples=100)
            for x, c in zip(crosstalk_by_offset, cursor_by_offset)]


def test_worst_aggressor_delay_in_both_orders():
    offsets = np.arange(8) * UI / 8
    cursor = [0.1, 0.2, 0.25, 0.2, 0.1, 0.05, 0.02, 0.05]      # victim samples at offset 2
    crosstalk = [0.001, 0.002, 0.003, 0.004, 0.010, 0.004, 0.002, 0.001]
    result = params.worst_aggressor(fits_with(crosstalk, cursor), offsets)
    assert result["victim_offset"] == pytest.approx(2 * UI / 8)
    assert result["delay"] == pytest.approx(6 * UI / 8)      # (2 - 4) mod 8
    assert result["crosstalk"] == pytest.approx(0.015)
    assert result["crosstalk_no_delay"] == pytest.approx(0.0045)
    reverse = params.worst_aggressor(fits_with(crosstalk[::-1], cursor[::-1]), offsets)
    assert reverse["victim_offset"] == pytest.approx(5 * UI / 8)
    assert reverse["delay"] == pytest.approx(2 * UI / 8)     # (5 - 3) mod 8


def test_worst_aggressor_from_a_waveform():
    """The delay found on the undelayed run puts the worst crosstalk on the victim's
    sampling instant when the aggressor is really delayed by it."""
    t, v, victim, aggressor = waveform()
    offsets = 12 * UI + np.arange(32) * UI / 32
    fits = params.phase_fits(t, v, victim, aggressor, offsets, 24, pre=2, post=6,
                             aggressor_lags=(-3, 6))
    result = params.worst_aggressor(fits, offsets)
    t2, v2, _, _ = waveform(delay=result["delay"])
    sample = params.phase_fits(t2, v2, victim, aggressor, [result["victim_offset"]], 24,
                               pre=2, post=6, aggressor_lags=(-3, 6))[0]
    assert sum(abs(x) for x in sample.aggressor.values()) == pytest.approx(
        result["crosstalk"], rel=0.02)
    assert result["crosstalk"] > 1.2 * result["crosstalk_no_delay"]


def test_worst_aggressor_refuses_bad_input():
    offsets = np.arange(4) * UI / 4
    with pytest.raises(params.ParamsError):
        params.worst_aggressor(fits_with([0, 0, 0, 0], [1, 2, 3, 4]), offsets)
    with pytest.raises(params.ParamsError):
        params.worst_aggressor(fits_with([1, 2, 3], [1, 2, 3]), offsets)


def test_phase_fits_refuse_a_short_or_broken_run():
    t, v, victim, aggressor = waveform(bits=220)
    with pytest.raises(params.ParamsError):
        params.phase_fits(t[: t.size // 3], v[: t.size // 3], victim, aggressor, [12 * UI], 24)
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(params.ParamsError):
        params.phase_fits(t, broken, victim, aggressor, [12 * UI], 24)


def write_columns(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def threshold_file(path, codes, slope=1.85e-3, step=0.97e-3, points=5, drop=None):
    """Rows of one code each: input around SLOPE x code, output crossing at STEP x code."""
    levels, inputs, outputs = [], [], []
    for code in codes:
        for offset in np.linspace(-0.06, 0.06, points):
            x = slope * code + offset
            levels.append(code)
            inputs.append(x)
            outputs.append(0.33 * (x - step * code * 2))
    if drop is not None:
        del levels[drop], inputs[drop], outputs[drop]
    write_columns(path, ["v-sweep", "level", "input", "output"],
                  [np.zeros(len(levels)), levels, inputs, outputs])


def test_read_thresholds_known_curve(tmp_path):
    codes = [-20, -1, 0, 1, 20]
    threshold_file(tmp_path / "t.txt", codes)
    curve = params.read_thresholds(tmp_path / "t.txt", codes, 5)
    for code in codes:
        assert curve[code] == pytest.approx(1.94e-3 * code, abs=1e-9)
    assert curve[-20] < 0 < curve[20]


def test_read_thresholds_garbled_fails(tmp_path):
    codes = [-1, 0, 1]
    threshold_file(tmp_path / "short.txt", codes, drop=4)
    with pytest.raises(params.ParamsError):
        params.read_thresholds(tmp_path / "short.txt", codes, 5)
    threshold_file(tmp_path / "order.txt", [-1, 1, 0])
    with pytest.raises(params.ParamsError):
        params.read_thresholds(tmp_path / "order.txt", codes, 5)
    threshold_file(tmp_path / "far.txt", codes, step=0.5)
    with pytest.raises(params.ParamsError):
        params.read_thresholds(tmp_path / "far.txt", codes, 5)
    with pytest.raises(Exception):
        params.read_thresholds(tmp_path / "missing.txt", codes, 5)


def tap_file(path, codes, lsb=0.93e-3, muted=0.2e-3, index=None):
    index = np.arange(4.0) if index is None else index
    columns = [index]
    for code in codes:
        # a positive code subtracts d; each tap's input goes low over its index step
        d = [np.clip(1 - 2 * (1 - np.abs(index - k)), -1, 1) for k in (1, 2, 3)]
        columns.append(-lsb * code * (d[0] + d[1] + d[2]))
    columns.append(np.full(index.size, muted))
    write_columns(path, ["v-sweep"] + [f"out{j}" for j in range(len(codes))] + ["muted"], columns)


def test_read_tap_curve_sign_and_size(tmp_path):
    codes = [-63, 0, 32]
    for steps in (1, 4):
        tap_file(tmp_path / f"taps{steps}.txt", codes, index=np.arange(3 * steps + 1) / steps)
        curve, muted = params.read_tap_curve(tmp_path / f"taps{steps}.txt", codes, steps)
        for tap in (2, 3, 4):
            assert curve[tap][32] == pytest.approx(0.93e-3 * 32, rel=1e-6)
            assert curve[tap][-63] == pytest.approx(-0.93e-3 * 63, rel=1e-6)
            assert curve[tap][0] == pytest.approx(0.0, abs=1e-12)
        assert muted == pytest.approx(0.2e-3)


def test_tap_sweep_walks_in_quarter_swings_at_slow_only(tmp_path):
    assert params.tap_steps("slow") == 4
    assert [params.tap_steps(c) for c in ("typ", "fast", "cold")] == [1, 1, 1]
    cfg = deck_config(tmp_path)
    assert "dc vindex 0 3 0.25" in params.tap_curve_deck(cfg, [0, 8], 4)
    assert "dc vindex 0 3 1\n" in params.tap_curve_deck(cfg, [0, 8])


def test_read_tap_curve_garbled_fails(tmp_path):
    codes = [-63, 63]
    tap_file(tmp_path / "taps.txt", codes, index=np.arange(3.0))
    with pytest.raises(params.ParamsError):
        params.read_tap_curve(tmp_path / "taps.txt", codes)
    tap_file(tmp_path / "whole.txt", codes)
    with pytest.raises(params.ParamsError):
        params.read_tap_curve(tmp_path / "whole.txt", codes, steps=4)
    tap_file(tmp_path / "few.txt", [-63])
    with pytest.raises(Exception):
        params.read_tap_curve(tmp_path / "few.txt", codes)


def test_settling_time_of_an_exponential():
    tau = 20e-12
    t = np.arange(0, 3e-9, 0.5e-12)
    start = 0.2e-9
    v = np.where(t < start, 0.0, -0.03 * (1 - np.exp(-(t - start) / tau)))
    step, settle = params.settling_time(t, v, start, 0.8e-9)
    assert step == pytest.approx(-0.03, rel=1e-3)
    assert settle == pytest.approx(tau * np.log(100), rel=0.02)
    slow = np.where(t < start, 0.0, 0.03 * (1 - np.exp(-(t - start) / (10 * tau))))
    assert params.settling_time(t, slow, start, 2.9e-9)[1] == pytest.approx(10 * settle, rel=0.02)
    with pytest.raises(params.ParamsError):
        params.settling_time(t, slow, start, 0.8e-9)
    with pytest.raises(params.ParamsError):
        params.settling_time(t, np.zeros_like(t), start, 0.8e-9)
    with pytest.raises(params.ParamsError):
        params.settling_time(t, np.where(t < start, 0.0, (t - start) * 1e7), start, 0.8e-9)


def test_comparator_levels_and_search(tmp_path):
    vdd = 1.2
    levels = [vdd if code < 17 else 0.0 for code in range(32)]
    write_columns(tmp_path / "c.txt", ["v-sweep", "level", "comparator"],
                  [np.arange(32), np.arange(32), levels])
    comparator = params.read_comparator(tmp_path / "c.txt", vdd)
    assert params.search(comparator) == 16
    assert params.search([1 if code < 5 else 0 for code in range(32)]) == 4
    with pytest.raises(params.ParamsError):
        params.search([1] * 32)
    with pytest.raises(params.ParamsError):
        params.search([0] * 32)
    levels[7] = 0.6
    write_columns(tmp_path / "mid.txt", ["v-sweep", "level", "comparator"],
                  [np.arange(32), np.arange(32), levels])
    with pytest.raises(params.ParamsError):
        params.read_comparator(tmp_path / "mid.txt", vdd)
    write_columns(tmp_path / "short.txt", ["v-sweep", "level", "comparator"],
                  [np.arange(31), np.arange(31), levels[:31]])
    with pytest.raises(params.ParamsError):
        params.read_comparator(tmp_path / "short.txt", vdd)


def test_calibrated_code_stops_above_target():
    ohms = {code: 132.0 - 2.0 * code for code in range(32)}
    assert params.calibrated_code(ohms) == 15          # 102 ohm; 16 gives exactly 100
    ohms = {code: 120.0 - 2.0 * code for code in range(32)}
    assert params.calibrated_code(ohms) == 9
    with pytest.raises(params.ParamsError):
        params.calibrated_code({code: 200.0 - code for code in range(32)})
    with pytest.raises(params.ParamsError):
        params.calibrated_code({code: 90.0 - code for code in range(32)})


def test_read_termination_needs_every_code():
    text = "\n".join(f"v(pp{c})-v(pn{c}) = {0.1 - 0.002 * c:.6e}" for c in range(32))
    ohms = params.read_termination(text)
    assert ohms[0] == pytest.approx(100.0) and ohms[31] == pytest.approx(38.0)
    with pytest.raises(params.ParamsError):
        params.read_termination(text.replace("v(pp7)", "v(qq7)"))


def test_termination_at_the_calibrated_code_only(tmp_path):
    cfg = deck_config(tmp_path)
    deck = params.termination_deck(cfg, [15])
    assert deck.count(" term\n") == 1 and "print v(pp15)-v(pn15)" in deck
    assert params.read_termination("v(pp15)-v(pn15) = 1.017e-01", [15]) == {
        15: pytest.approx(101.7)}
    with pytest.raises(params.ParamsError):
        params.read_termination("v(pp14)-v(pn14) = 1.017e-01", [15])


def test_settings_refuse_missing_or_garbled_input(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text("* header\n")
    env = dict(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(header), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_CORNER="slow", SIGNOFF_VDD="1.14", SIGNOFF_VCC="2.375")
    assert params.settings(env)["vcc"] == pytest.approx(2.375)
    assert params.settings({**env, "SIGNOFF_CORNER": "fast_hot_high"})["corner"] == "fast_hot_high"
    for key, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.1x"),
                       ("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))):
        with pytest.raises(params.ParamsError):
            params.settings({**env, key: value})
    with pytest.raises(params.ParamsError):
        params.settings({k: v for k, v in env.items() if k != "SIGNOFF_DIR"})


def test_parameter_text():
    table = {12: list(np.linspace(0.1, 0.25, 16)), 13: [0.01] * 16}
    measured = dict(phase=3, boost=4, pulse_even=table, pulse_odd=table, crosstalk_even=table,
                    crosstalk_odd=table, offset=[1e-4, -2e-4], mute_offset=[0.0, 0.0],
                    threshold={-200: -0.37, 0: 0.0, 200: 0.37},
                    tap={k: {-63: -0.058, 0: 0.0, 63: 0.058} for k in (2, 3, 4)},
                    tap_edge=19, settle=41e-9, term_cmp=[1] * 16 + [0] * 16)
    text = params.parameter_text("typ", measured, {"noise": "not run"})
    lines = [l for l in text.splitlines() if l and not l.startswith("#")]
    assert lines[0] == params.FORMAT
    values = dict(l.split(" = ", 1) for l in lines[1:])
    assert values["pulse_even[12]"].split()[0] == "100.0000"
    assert len(values["crosstalk_odd[13]"].split()) == 16
    assert values["threshold_mv"] == "-370.0000 0.0000 370.0000"
    assert values["tap3_mv"].split()[-1] == "58.0000"
    assert values["settle"] == "41000.0"
    assert values["term_cmp"].split().count("1") == 16
    assert "noise" not in values and "# noise missing: not run" in text


def deck_config(tmp_path, cells="* no slicer front\n.subckt slicer a b\n.ends slicer\n"):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    return dict(corner="typ", header=header, netlist=netlist, vdd=1.2, vcc=2.5, folder=tmp_path)


def source_times(text, name):
    """Times of a bench source's pwl(time, ...) points."""
    line = text[text.index(name + " "):]
    values = [float(x) for x in line[line.index("pwl(time,") + 9:line.index(")")]
              .replace("\n+", " ").split(",")]
    return values[0::2]


def test_front_circuit_delays_the_aggressor(tmp_path):
    cfg = deck_config(tmp_path)
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1])
    text = "\n".join(params.front_circuit(cfg, bits, bits, 20e-12, 15, params.START + 8 * UI))
    first_edge = {name: source_times(text, name)[1] for name in ("Btxp", "Bagp")}
    assert first_edge["Bagp"] - first_edge["Btxp"] == pytest.approx(20e-12)
    assert "PWL" not in text
    assert "Vtcode0 tcode0 0 1.2000" in text and "Vtcode4 tcode4 0 0.0000" in text
    assert "XSOD sop son cksn cksp" in text
    assert "XSEX sep sen cksp cksn SEX_qp SEX_qn " + " ".join(
        f"thr_x{i}" for i in range(9)) in text
    assert "Vthr_x7 thr_x7 0 1.2000" in text and "Vthr_x8 thr_x8 0 0.0000" in text
    assert params.FRONT_PROBES == ["v(sep)", "v(sen)", "v(sop)", "v(son)", "v(cksp)", "v(cksn)"]


def test_front_circuit_parks_a_bare_front_when_the_cell_exists(tmp_path):
    cfg = deck_config(tmp_path, ".subckt slicer_front a b\n.ends slicer_front\n")
    bits = np.array([0, 1, 1, 0])
    text = "\n".join(params.front_circuit(cfg, bits, bits, 0.0, 15, params.START + 4 * UI))
    assert "slicer_front" in text.split("XSOD", 1)[1].splitlines()[0]


def test_read_noise():
    assert params.read_noise("onoise_total = 1.373e-03\n") == pytest.approx(1.373e-3)
    with pytest.raises(params.ParamsError):
        params.read_noise("inoise_total = 1e-3\n")
    with pytest.raises(params.ParamsError):
        params.read_noise("onoise_total = 2.5e+01\n")


def test_front_end_fits_the_run_and_reads_noise_at_rest(tmp_path, monkeypatch):
    """ngspice stood in for by the analytic channel: the op run's output comes back
    for the noise, the transient's waves are fitted."""
    w, _, _ = front_waves(params.FRONT_START)
    decks = {}

    def run(deck, folder, name, **options):
        decks[name] = deck
        if name == "front_op.sp":
            (folder / "front_op.txt").write_text(
                "\n".join(f"n{k} = 0.5" for k in range(30)) + "\n"
                + "".join(f"{p[2:-1]} = {w[p][0]:.9g}\n" for p in params.FRONT_PROBES))
            return "onoise_total = 1.4e-03\n"
        names = ["time"] + params.FRONT_PROBES
        write_columns(folder / "front.txt", names, [w[key] for key in names])
        return ""

    monkeypatch.setattr(params.spice, "run", run)
    found = params.front_end(deck_config(tmp_path), tmp_path, 33.2e-12, 15)
    assert "noise v(sep,sen) vtxac" in decks["front_op.sp"]
    assert "Vtxac tx_p tx_s dc 0 ac 1" in decks["front.sp"] and "front_held.sp" not in decks
    assert params.read_noise(found["at_rest"]) == pytest.approx(1.4e-3)
    assert found["first"] == 13 * 16 - 8
    assert set(found["summer_e"]) == {"time", *params.ERROR_INPUTS}


def test_term_cal_missing_fails_plainly(tmp_path):
    with pytest.raises(params.ParamsError, match="term_cal"):
        params.term_comparator(deck_config(tmp_path), tmp_path)


def test_parameter_text_leaves_out_a_failed_part():
    table = {12: [0.1] * 16}
    measured = dict(phase=3, boost=4, pulse_even=table, pulse_odd=table, crosstalk_even=table,
                    crosstalk_odd=table, offset=[0.0, 0.0])
    text = params.parameter_text("slow", measured, {"threshold": "DC sweep failed"})
    assert "threshold_code" not in text and "tap_code" not in text and "settle =" not in text
    assert "# threshold missing: DC sweep failed" in text


def test_bench_source_holds_its_points():
    points = np.array([[0.0, 0.0], [1e-9, 0.0], [1.02e-9, 0.4], [2e-9, -0.4], [3e-9, 0.1]])
    line = params.bench_source("Btx", "a", "0", points)
    assert line.startswith("Btx a 0 V = pwl(time, ")
    values = [float(x) for x in line[line.index("pwl(time,") + 9:line.rindex(")")]
              .replace("\n+", " ").split(",")]
    assert np.allclose(np.reshape(values, (-1, 2)), points)


def test_read_operating_point_keeps_nodes_only(tmp_path):
    names = [f"n{k}" for k in range(25)]
    text = "\n".join(f"{name} = {k * 0.1:.3e}" for k, name in enumerate(names))
    text += "\nvcc#branch = -1.2e-02\nxq1:int = 3.0\n@m1[id] = 1e-3\nv(sep) = 2.2\n"
    (tmp_path / "op.txt").write_text(text)
    values = params.read_operating_point(tmp_path / "op.txt")
    assert sorted(values) == sorted(names)
    assert values["n3"] == pytest.approx(0.3)
    (tmp_path / "few.txt").write_text("a = 1\nb = 2\n")
    with pytest.raises(params.ParamsError):
        params.read_operating_point(tmp_path / "few.txt")
    with pytest.raises(params.ParamsError):
        params.read_operating_point(tmp_path / "missing.txt")


def held_decks(tmp_path, monkeypatch, first=0.3, fail=False, check=None):
    """The decks that held_transient runs when KLU's own transient starts its probe n3
    at FIRST (the default solver's point holds 0.3 V there), or fails when FAIL."""
    decks = []
    tmp_path.mkdir(exist_ok=True)

    def run(deck, folder, name, **options):
        decks.append((name, deck, options))
        if name.endswith("_op.sp"):
            (folder / "front_op.txt").write_text(
                "\n".join(f"n{k} = {k / 10:.2f}" for k in range(30)) + "\nvcc#branch = 1\n")
        elif name == "front.sp" and fail:
            raise params.spice.SpiceError("ngspice failed: timestep too small")
        else:
            value = 0.3 if name == "front_held.sp" else first
            write_columns(folder / "front.txt", ["time", "v(n3)", "v(n4)"],
                          [np.array([0.0, 1e-12]), np.array([value, value + 0.01]),
                           np.array([0.4, 0.4])])
        return ""

    monkeypatch.setattr(params.spice, "run", run)
    params.held_transient(["* deck", params.OPTIONS], tmp_path, "front", ["v(n3)", "v(n4)"],
                          "tran 1p 1n 0 2p", "front.txt", free=("n2",), check=check)
    return decks


def test_held_transient_starts_klu_from_its_own_point(tmp_path, monkeypatch):
    decks = held_decks(tmp_path, monkeypatch, first=0.30004)
    assert [name for name, _, _ in decks] == ["front_op.sp", "front.sp"]
    (_, op, _), (_, tran, options) = decks
    assert "option klu" not in op and "\nop\n" in op
    assert ".ic" not in tran and tran.index("option klu") < tran.index("tran 1p 1n 0 2p")
    assert "save v(n3)" in tran and options["allow"] == ("singular matrix",)


def test_held_transient_holds_the_sparse_point_when_klu_starts_elsewhere(tmp_path, monkeypatch):
    for decks in (held_decks(tmp_path / "far", monkeypatch, first=0.3002),
                  held_decks(tmp_path / "low", monkeypatch, first=0.2998),
                  held_decks(tmp_path / "fail", monkeypatch, fail=True)):
        assert [name for name, _, _ in decks] == ["front_op.sp", "front.sp", "front_held.sp"]
        _, held, options = decks[2]
        assert ".ic v(n3)=0.3" in held and "branch" not in held and "allow" not in options
        assert ".ic v(n2)=" not in held and ".ic v(n20)=" not in held and ".ic v(n1)=" in held
        assert held.index("option klu") < held.index("tran 1p 1n 0 2p")


def test_held_transient_checks_only_the_probes_named(tmp_path, monkeypatch):
    decks = held_decks(tmp_path / "named", monkeypatch, first=0.35, check=["v(n4)"])
    assert [name for name, _, _ in decks] == ["front_op.sp", "front.sp"]
    decks = held_decks(tmp_path / "all", monkeypatch, first=0.35)
    assert [name for name, _, _ in decks][-1] == "front_held.sp"


def test_start_matches_needs_every_probe_at_time_zero(tmp_path):
    write_columns(tmp_path / "late.txt", ["time", "v(a)"], [np.array([1e-12]), np.array([1.0])])
    with pytest.raises(params.ParamsError):
        params.start_matches(tmp_path / "late.txt", ["v(a)"], {"a": 1.0})
    write_columns(tmp_path / "w.txt", ["time", "v(a)"], [np.array([0.0]), np.array([1.0])])
    params.start_matches(tmp_path / "w.txt", ["v(a)"], {"a": 1.00005})
    with pytest.raises(params.ParamsError):
        params.start_matches(tmp_path / "w.txt", ["v(a)"], {"b": 1.0})
    with pytest.raises(Exception):
        params.start_matches(tmp_path / "w.txt", ["v(b)"], {"b": 1.0})


def test_held_transient_fails_without_its_operating_point(tmp_path, monkeypatch):
    monkeypatch.setattr(params.spice, "run", lambda deck, folder, name, **options: "")
    with pytest.raises(params.ParamsError):
        params.held_transient(["* deck"], tmp_path, "front", ["v(n1)"], "tran 1p 1n", "f.txt")


def guided_decks(tmp_path, monkeypatch, part, part_point=True):
    """The decks that operating_point runs when the whole deck's first point fails."""
    decks = []

    def run(deck, folder, name, **options):
        decks.append((name, deck))
        if name == "latency_op.sp":
            raise params.spice.SpiceError("ngspice failed: timestep too small")
        if name == "latency_part_op.sp" and part_point:
            (folder / "latency_part_op.txt").write_text(
                "\n".join(f"n{k} = {k / 10:.2f}" for k in range(30)) + "\n")
        return "guided"

    monkeypatch.setattr(params.spice, "run", run)
    lines = ["* deck", "XBIAS iref vbn vtt vcc vdd 0 bias", "XD4 a b c d div2", "XD2 c d e f div2",
             "XLN0 0 q0 0 0 nmos", params.OPTIONS]
    return params.operating_point(lines, tmp_path, "latency", part=part), decks


def test_operating_point_falls_back_to_the_point_without_the_part(tmp_path, monkeypatch):
    out, decks = guided_decks(tmp_path, monkeypatch, ("XD4 ", "XD2 ", "XLN"))
    assert out == "guided"
    assert [name for name, _ in decks] == ["latency_op.sp", "latency_part_op.sp",
                                           "latency_guided_op.sp"]
    part, guided = decks[1][1], decks[2][1]
    assert "XD4" not in part and "XD2" not in part and "XLN0" not in part and "XBIAS" in part
    assert "XD4 a b c d div2" in guided and ".nodeset v(n0)=0 v(n1)=0.1" in guided
    assert "v(n29)=2.9" in guided and guided.index(".nodeset") < guided.index(".control")
    assert "print all > latency_op.txt" in guided


def test_operating_point_without_a_part_or_its_point_fails(tmp_path, monkeypatch):
    with pytest.raises(params.spice.SpiceError):
        guided_decks(tmp_path / "none", monkeypatch, ())
    (tmp_path / "lost").mkdir()
    with pytest.raises(params.ParamsError):
        guided_decks(tmp_path / "lost", monkeypatch, ("XD4 ",), part_point=False)


def test_threshold_deck_sweeps_around_each_centre(tmp_path):
    cfg = deck_config(tmp_path, ".subckt slicer_front a b\n.ends slicer_front\n")
    text = params.threshold_deck(cfg, [-200, 0, 200], 2.1, [-0.43, 0.001, 0.41],
                                 params.THRESHOLD_BRACKET)
    assert "Bcentre centre 0 V = pwl(v(index), 0, -0.43, 1, 0.001, 2, 0.41)" in text
    # one sweep, code by code, each code's points in turn
    assert "Bindex index 0 V = pwl(v(step), 0, 0, 1, 0, 2, 1, 3, 1, 4, 2, 5, 2)" in text
    assert "Bsweep sweep 0 V = pwl(v(step), 0, -0.015, 1, 0.015, 2, -0.015, 3, 0.015" in text
    assert "dc vstep 0 5 1" in text and "vindex" not in text
    with pytest.raises(params.ParamsError):
        params.threshold_deck(cfg, [-200, 0, 200], 2.1, [0.0, 0.0], params.THRESHOLD_BRACKET)


def study():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "params_step_study.py"
    spec = importlib.util.spec_from_file_location("params_step_study", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_study_worst_counts_a_missing_lag_against_zero():
    worst = study().worst
    a = {12: [0.1] * 16, 13: [0.02] * 16}
    b = {12: [0.1] * 15 + [0.13], 14: [-0.01] * 16}
    assert worst(a, b) == pytest.approx(0.03)
    assert worst(b, a) == pytest.approx(0.03)
    assert worst(a, {12: [0.1] * 16}) == pytest.approx(0.02)


def test_study_reads_parameter_files(tmp_path):
    read = study().read_parameters
    measured = dict(phase=3, boost=4, pulse_even={12: [0.26] * 16}, pulse_odd={12: [0.26] * 16},
                    crosstalk_even={12: [0.01] * 16}, crosstalk_odd={12: [0.01] * 16},
                    offset=[0.001, 0.0], threshold={-1: -0.002, 0: 0.0, 1: 0.002},
                    tap={2: {1: 0.001}, 3: {1: 0.001}, 4: {1: 0.001}}, mute_offset=[0, 0],
                    settle=5.04e-9, tap_edge=19, noise=1.37e-3, term_cmp=[1] * 16 + [0] * 16)
    (tmp_path / "p.txt").write_text(params.parameter_text("typ", measured, {}))
    found = read(tmp_path / "p.txt")
    assert found["pulse_even"][12] == pytest.approx([260.0] * 16)
    assert found["threshold_mv"] == pytest.approx([-2.0, 0.0, 2.0])
    assert found["settle"] == pytest.approx([5040.0]) and found["phase"] == [3.0]
    (tmp_path / "cut.txt").write_text("\n".join(
        line for line in (tmp_path / "p.txt").read_text().splitlines()
        if not line.startswith("noise")))
    with pytest.raises(params.ParamsError):
        read(tmp_path / "cut.txt")
    with pytest.raises(params.ParamsError):
        read(tmp_path / "missing.txt")


def fake_front(step, tmp_path):
    """A measure() for coarse_thresholds: the front crosses at STEP x code, seen only
    within the sweep's window around each centre."""
    calls = []

    def measure(centres, sign):
        calls.append(sign)
        path = tmp_path / f"coarse{len(calls)}.txt"
        codes = list(params.THRESHOLD_COARSE)
        levels, inputs, outputs = [], [], []
        for code, centre in zip(codes, centres):
            for offset in params.THRESHOLD_POINTS:
                levels.append(code)
                inputs.append(centre + offset)
                outputs.append(0.33 * (centre + offset - step * code))
        write_columns(path, ["v-sweep", "level", "input", "output"],
                      [np.zeros(len(levels)), levels, inputs, outputs])
        return params.read_thresholds(path, codes, len(params.THRESHOLD_POINTS))
    return measure, calls


def test_coarse_thresholds_take_the_expected_slope_first(tmp_path):
    measure, calls = fake_front(2.0e-3, tmp_path)
    curve = params.coarse_thresholds(measure, list(params.THRESHOLD_COARSE))
    assert calls == [1.0]
    assert curve[200] == pytest.approx(0.4, abs=1e-6) and curve[-200] == pytest.approx(-0.4, abs=1e-6)


def test_coarse_thresholds_measure_an_inverted_dac(tmp_path):
    measure, calls = fake_front(-2.0e-3, tmp_path)
    curve = params.coarse_thresholds(measure, list(params.THRESHOLD_COARSE))
    assert calls == [1.0, -1.0]
    assert curve[200] == pytest.approx(-0.4, abs=1e-6) and curve[-200] == pytest.approx(0.4, abs=1e-6)


def test_coarse_thresholds_fail_when_neither_slope_crosses(tmp_path):
    measure, calls = fake_front(6.0e-3, tmp_path)
    with pytest.raises(params.ParamsError, match="either slope"):
        params.coarse_thresholds(measure, list(params.THRESHOLD_COARSE))
    assert calls == [1.0, -1.0]


def test_ngspice_allows_only_the_phrases_given(tmp_path):
    def log(text, allow=()):
        command = ["sh", "-c", f"printf '{text}\\n' >&2"]
        return params.spice._ngspice(command, tmp_path, "deck.sp", 30, allow)

    warning = "Warning: singular matrix:  check node xsume.t"
    with pytest.raises(params.spice.SpiceError):
        log(warning)
    assert warning in log(warning, allow=("singular matrix",))
    with pytest.raises(params.spice.SpiceError):
        log("Warning: Singular Matrix; timestep too small", allow=("singular matrix",))
    with pytest.raises(params.spice.SpiceError):
        log("Error: no such vector", allow=("singular matrix",))


def test_spiceinit_leaves_hspice_mode_out_on_request(monkeypatch, tmp_path):
    osdi = tmp_path / "ihp-sg13g2/libs.tech/ngspice/osdi"
    osdi.mkdir(parents=True)
    for name in params.spice.OSDI:
        (osdi / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert "set ngbehavior=hsa" in params.spice.spiceinit_text()
    assert "ngbehavior" not in params.spice.spiceinit_text(hspice=False)
    assert "set num_threads=1" in params.spice.spiceinit_text(hspice=False)


# error slicer's trip in its own run on the front-end run's summer E

SHIFT = 0.025
CURVE = {0: 0.0, 140: 0.28, 200: 0.4}
APERTURE = 5e-12
CODES = (136, 138, 140, 142, 144)


def slicer_run(aperture=APERTURE, shift=SHIFT, sign=1.0, edges=200, seed=3, late=0, gap=0.0,
               codes=CODES, ones=(0.25, 0.35)):
    """Summer E knots at every closing edge plus APERTURE, spread over ONES, and, half-way,
    at the other phase's, linear between; the latch output holds each decision until the
    next closing edge. The clock closes at odd multiples of a UI, and the code cycles
    through CODES, four closing edges each (the schedule given LATE holds later). No
    margin lies within GAP of the trip."""
    rng = np.random.default_rng(seed)
    closing = (2 * np.arange(edges) + 1) * UI
    knots = np.ravel(np.column_stack([closing + APERTURE, closing + APERTURE + UI]))
    values = rng.uniform(*ones, knots.size)
    values[1::2] = rng.uniform(-0.5, 0.0, edges)
    cycle = np.array(codes)
    code = cycle[(np.arange(edges) // 4) % cycle.size]
    trip = 0.002 * code + shift
    near = np.abs(values[0::2] - trip) < gap
    values[0::2] = np.where(near, trip + np.sign(values[0::2] - trip + 1e-9) * gap, values[0::2])
    t = np.arange(0, closing[-1] + 2 * UI, 0.25e-12)
    summer = np.interp(t, knots, values)
    decided = np.interp(closing + aperture, t, summer) > 0.002 * code + shift
    held = np.searchsorted(closing, t, side="right") - 1
    output = np.where(held >= 0, sign * np.where(decided[np.maximum(held, 0)], 0.3, -0.3), -0.3)
    times = np.concatenate(([0.0], closing[3::4] + 10e-12 + 8 * UI * late))
    steps = cycle[np.arange(times.size) % cycle.size]
    return dict(t=t, summer=summer, clock=0.3 * np.sin(np.pi * t / UI), output=output,
                start=0.0, codes=(times, steps))


def test_error_shift_reads_the_trip_above_the_dc_curve():
    found = params.error_shift(slicer_run(), APERTURE, CURVE)
    assert found["shift"] == pytest.approx(SHIFT, abs=1e-3)
    assert found["high"] - found["low"] < 2e-3
    assert found["mismatches"] == 0
    assert 0.1 < found["ones"] / found["samples"] < 0.6


def test_error_shift_at_a_shifted_instant_or_code_moves_or_fails():
    run = slicer_run()
    for aperture in (APERTURE + UI / 2, APERTURE - UI / 4):
        try:
            found = params.error_shift(run, aperture, CURVE)
        except params.ParamsError:
            continue
        assert abs(found["shift"] - SHIFT) > 5e-3 or found["mismatches"] > 10
    # codes read one hold late are two codes off
    found = params.error_shift(slicer_run(late=1), APERTURE, CURVE)
    assert abs(found["shift"] - SHIFT) > 2e-3 and found["mismatches"] > 3


def test_error_shift_with_the_output_swapped_fails():
    with pytest.raises(params.ParamsError, match="outside"):
        params.error_shift(slicer_run(sign=-1.0), APERTURE, CURVE)


def test_error_shift_follows_a_threshold_offset():
    higher = params.error_shift(slicer_run(shift=SHIFT + 0.02), APERTURE, CURVE)
    assert higher["shift"] == pytest.approx(SHIFT + 0.02, abs=1e-3)
    lower = params.error_shift(slicer_run(shift=-SHIFT), APERTURE, CURVE)
    assert lower["shift"] == pytest.approx(-SHIFT, abs=1e-3)


def test_error_shift_refuses_too_few_ones_a_nan_or_a_wide_gap():
    with pytest.raises(params.ParamsError, match="fewer than"):
        params.error_shift(slicer_run(shift=0.1), APERTURE, CURVE)
    run = slicer_run()
    run["summer"][100] = np.nan
    with pytest.raises(params.ParamsError, match="NaN"):
        params.error_shift(run, APERTURE, CURVE)
    with pytest.raises(params.ParamsError, match="outside the threshold curve"):
        params.error_shift(slicer_run(), APERTURE, {0: 0.0, 128: 0.256})
    with pytest.raises(params.ParamsError, match="not found to"):
        params.error_shift(slicer_run(gap=0.007), APERTURE, CURVE)
    assert params.error_shift(slicer_run(gap=0.005), APERTURE, CURVE)["mismatches"] == 0


def test_error_codes_sit_where_the_dc_curve_reads_the_level_plus_the_margin():
    assert params.error_codes(CURVE, 0.261) == (136, 138, 140, 142, 144)
    assert params.error_codes(CURVE, 0.211) == (111, 113, 115, 117, 119)
    with pytest.raises(params.ParamsError, match="outside the threshold curve"):
        params.error_codes(CURVE, 0.385)
    with pytest.raises(params.ParamsError, match="no summer level"):
        params.error_codes(CURVE, float("nan"))
    with pytest.raises(params.ParamsError, match="does not rise"):
        params.error_codes({0: 0.0, 140: 0.28, 200: 0.2}, 0.261)


def test_a_trip_below_the_old_codes_is_found_from_the_level():
    """Summer E's ones 60 mV lower, as at slow_cold_rcnarrow: at codes 136 to 144 the
    slicer decides no one, at the codes placed from the level its trip is found."""
    low = (0.19, 0.29)
    with pytest.raises(params.ParamsError, match="fewer than"):
        params.error_shift(slicer_run(ones=low), APERTURE, CURVE)
    codes = params.error_codes(CURVE, 0.21)
    assert codes[-1] < CODES[0]
    found = params.error_shift(slicer_run(ones=low, codes=codes), APERTURE, CURVE)
    assert found["shift"] == pytest.approx(SHIFT, abs=1e-3) and found["mismatches"] == 0


def test_a_trip_out_of_reach_of_the_placed_codes_still_fails():
    codes = params.error_codes(CURVE, 0.21)
    with pytest.raises(params.ParamsError, match="fewer than"):
        params.error_shift(slicer_run(ones=(0.19, 0.29), codes=codes, shift=0.09), APERTURE, CURVE)


def test_error_codes_step_just_after_a_closing_edge():
    times, codes = params.error_code_schedule(params.FRONT_START + 20 * UI, CODES)
    assert list(codes[:6]) == list(CODES) + [CODES[0]]
    closing = params.CLOCK_START + UI + 2 * UI * np.arange(40)
    for change in times[1:]:
        since = change - closing[closing < change].max()
        assert 10e-12 < since < UI - 10e-12
    text = "\n".join(params.error_code_sources(1.2, params.FRONT_START + 20 * UI, CODES))
    assert text.count("Bthr_x") == 9 and "PWL" not in text


def test_error_slicer_deck_feeds_the_recorded_waves_through_their_drivers(tmp_path):
    cfg = deck_config(tmp_path)
    t = np.linspace(0, params.FRONT_START + 20 * UI, 50)
    recorded = {"time": t, "v(sep)": 2.2 + 0.1 * np.sin(t / UI), "v(sen)": 2.2 - 0.1 * np.sin(t / UI),
                "v(cksp)": 1.4 + 0.2 * np.cos(t / UI), "v(cksn)": 1.4 - 0.2 * np.cos(t / UI)}
    text = params.error_slicer_deck(cfg, recorded, CODES)
    assert f"Rsep sep_s sep {params.SUMMER_SOURCE}" in text
    assert f"Rcksn cksn_s cksn {params.CLOCK_SOURCE}" in text
    assert "XSEX sep sen cksp cksn SEX_qp SEX_qn" in text and text.count("Bthr_x") == 9
    assert "Vsep sep_s 0 PWL(0 2.2" in text
    # the runner fails a log line that holds the word
    assert not re.search(r"\berror\b", text, re.I)


def test_fit_bits_carry_no_history_of_the_lane():
    """Every aggressor window over the fit's lags in the fit's runs differs from every
    one in the lane's run."""
    import importlib.util
    from pathlib import Path
    spec = importlib.util.spec_from_file_location(
        "lane", Path(__file__).resolve().parent.parent / "benches/lane.py")
    lane = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(lane)
    total = lane.SETTLE_BITS + lane.COMPARED_BITS + lane.TAIL_BITS
    span = params.AGGRESSOR_LAGS[1] - params.AGGRESSOR_LAGS[0] + 1

    def windows(bits):
        return {tuple(bits[i:i + span]) for i in range(bits.size - span + 1)}

    seen = windows(prbs.prbs(lane.AGGRESSOR_ORDER, total, seed=lane.AGGRESSOR_SEED))
    for bits in (params.CHANNEL_BITS, params.FRONT_BITS):
        fit = windows(prbs.prbs(params.AGGRESSOR_ORDER, bits, seed=params.AGGRESSOR_SEED))
        assert not fit & seen
    # the lane's own seeds would share every window
    same = windows(prbs.prbs(lane.AGGRESSOR_ORDER, params.FRONT_BITS, seed=lane.AGGRESSOR_SEED))
    assert same <= seen
    assert params.PRBS_SEED != lane.PRBS_SEED


# path latency from pair E's decisions to the tree's word

VDD = 1.2


def latency_waves(first=3, edge=4.9e-9, stop=6.6e-9, flip_line=False, word_shift=0):
    """Launches of line 0 every 8 UI from 1 ns, each carrying pair E's decision
    FIRST + 4 i; the word at EDGE holds launches -5 to 2 in q0 to q7, read 0.6 ns on."""
    t = np.arange(0, stop, 0.5e-12)
    decided_at = 0.3e-9 + 2 * UI * np.arange(50)
    bits = prbs.prbs7(50, seed=params.PRBS_SEED)
    launches = 1.0e-9 + 8 * UI * np.arange(12)
    c2q = 0.3 * np.sin(2 * np.pi * (t - launches[0]) / (8 * UI))
    index = np.clip(np.searchsorted(launches, t, side="right") - 1, 0, None)
    line = bits[first + 4 * index].astype(float)
    # the first launch after the release carries a bit that the held dividers left
    line[index == 0] = 1 - bits[first]
    if flip_line:
        line = 1 - line
    line = np.where(t >= launches[0], 0.6 * line - 0.3, -0.3)
    clock = np.where((t > edge) & (t < edge + 2e-9), VDD, 0.0)
    w = {"v(c2qp)": c2q / 2, "v(c2qn)": -c2q / 2, "v(l0p)": line / 2, "v(l0n)": -line / 2,
         "v(ck250)": clock}
    for k in range(8):
        launch = k - 5 + word_shift
        value = (1 - bits[first] if launch == 0 else bits[first + 4 * launch]) if launch >= 0 else 0
        w[f"v(q{k})"] = np.where(t > edge + 0.2e-9, VDD * value, 0.0)
    return t, w, decided_at, bits


def test_word_latency_reads_q0_from_q7():
    t, w, decided_at, bits = latency_waves()
    latency, q7, checked = params.word_latency(t, w, decided_at, bits, VDD)
    assert q7 == 3 + 4 * 2 and checked == 3
    assert latency == pytest.approx(4.9e-9 - decided_at[q7] + 56 * UI, abs=1e-12)
    # decisions 20 ps later read 20 ps less
    later, _, _ = params.word_latency(t, w, decided_at + 20e-12, bits, VDD)
    assert later == pytest.approx(latency - 20e-12, abs=1e-13)


def test_word_latency_fails_on_a_swapped_line_or_a_wrong_word():
    t, w, decided_at, bits = latency_waves(flip_line=True)
    with pytest.raises(params.ParamsError, match="places"):
        params.word_latency(t, w, decided_at, bits, VDD)
    t, w, decided_at, bits = latency_waves(word_shift=1)
    with pytest.raises(params.ParamsError, match="ends in"):
        params.word_latency(t, w, decided_at, bits, VDD)
    t, w, decided_at, bits = latency_waves(edge=6.3e-9)
    with pytest.raises(params.ParamsError, match="no rising ck250"):
        params.word_latency(t, w, decided_at, bits, VDD)
    t, w, decided_at, bits = latency_waves(stop=3.5e-9, edge=2.5e-9)
    with pytest.raises(params.ParamsError, match="too few"):
        params.word_latency(t, w, decided_at, bits, VDD)
