"""Tests of the tree bench's comparison and of its window against the flow's constraint."""
import importlib.util
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from korspec import spice

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("tree", ROOT / "benches" / "tree.py")
tree = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tree)


def received(sent, latency, size):
    return [b[latency:latency + size].copy() for b in sent]


def test_compare_finds_the_common_latency():
    sent = tree.line_bits(200)
    latency, per_line, size = tree.compare(sent, received(sent, 13, 136), 48)
    assert (latency, sum(per_line), size) == (13, 0, 136)


def test_compare_counts_a_stuck_output():
    sent = tree.line_bits(200)
    streams = received(sent, 13, 136)
    streams[3][5::8] = 0
    _, per_line, _ = tree.compare(sent, streams, 48)
    expected = int(np.count_nonzero(sent[3][13 + 5:13 + 136:8]))
    assert per_line[3] == expected > 5
    assert sum(per_line) == expected


def test_compare_catches_swapped_lines_either_way():
    sent = tree.line_bits(200)
    for a, b in ((1, 2), (2, 1)):
        streams = received(sent, 13, 136)
        streams[a], streams[b] = streams[b], streams[a]
        _, per_line, _ = tree.compare(sent, streams, 48)
        assert per_line[a] > 30 and per_line[b] > 30


def test_compare_catches_two_swapped_outputs_of_a_branch():
    sent = tree.line_bits(200)
    streams = received(sent, 13, 128)
    words = streams[7].reshape(-1, 8).copy()
    words[:, [2, 5]] = words[:, [5, 2]]
    streams[7] = words.reshape(-1)
    latency, per_line, _ = tree.compare(sent, streams, 48)
    assert latency == 13 and per_line[7] > 8 and sum(per_line) == per_line[7]


def test_compare_catches_outputs_out_of_order():
    sent = tree.line_bits(200)
    streams = received(sent, 13, 136)
    words = streams[0].reshape(-1, 8)
    streams[0] = words[:, ::-1].reshape(-1)
    _, per_line, _ = tree.compare(sent, streams, 48)
    assert per_line[0] > 30


def test_compare_refuses_garbled_input():
    sent = tree.line_bits(200)
    with pytest.raises(ValueError):
        tree.compare(sent[:8], received(sent, 0, 136), 48)
    with pytest.raises(ValueError):
        tree.compare([b[:20] for b in sent], received(sent, 0, 136), 48)


def test_lines_differ_at_every_common_latency():
    sent = tree.line_bits(200)
    for latency in range(48):
        for a in range(len(sent)):
            for b in range(a + 1, len(sent)):
                same = np.count_nonzero(sent[a][latency:latency + 128] ==
                                        sent[b][latency:latency + 128])
                assert 40 < same < 88


def test_lines_carry_a_full_prbs7_period_from_their_own_start():
    sent = tree.line_bits(300)
    for bits in sent:
        assert np.array_equal(bits[:127], bits[127:254])
        assert np.count_nonzero(bits[:127]) == 64
    starts = {tuple(bits[:7]) for bits in sent}
    assert len(starts) == len(sent)


def test_every_output_sees_both_changes():
    sent = tree.line_bits(200)
    for latency in range(48):
        assert tree.transitions_seen(sent, latency, 128) == 16


def test_an_output_without_a_transition_fails():
    sent = tree.line_bits(200)
    sent[4][13 + 2:13 + 128:8] = 1
    with pytest.raises(tree.TreeError):
        tree.transitions_seen(sent, 13, 128)
    sent = tree.line_bits(200)
    sent[4][13 + 2:13 + 64:8] = 0
    sent[4][13 + 66:13 + 128:8] = 1
    with pytest.raises(tree.TreeError):
        tree.transitions_seen(sent, 13, 128)


def test_too_few_compared_bits_show():
    sent = tree.line_bits(200)
    assert tree.transitions_seen(sent, 13, 8 * 14 + 3) == 14


def wave_of_clock(falls, vdd=1.2, step=10e-12):
    t = np.arange(0, falls * 4e-9 + 1e-9, step)
    return t, np.where((t % 4e-9) < 2e-9, vdd, 0.0)


def test_capture_edges_skip_the_first_words_and_count_the_rest():
    t, ck = wave_of_clock(tree.SKIP_WORDS + tree.WORDS)
    edges = tree.capture_edges(t, lambda net: ck, 1.2)
    assert edges.size == tree.WORDS
    assert edges[0] == pytest.approx(2e-9 + 4e-9 * tree.SKIP_WORDS, abs=20e-12)


def test_capture_edges_refuse_a_short_run():
    t, ck = wave_of_clock(tree.SKIP_WORDS + tree.WORDS - 1)
    with pytest.raises(tree.TreeError):
        tree.capture_edges(t, lambda net: ck, 1.2)


def write_power(path, names, rows):
    text = "time " + " ".join(names) + "\n"
    text += "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n"
    path.write_text(text)


def power_rows(count, drift=0.0):
    t = np.linspace(0, tree.POWER_UP, 50)
    names = [f"n{k}" for k in range(count)] + ["xq1.t", "time", "vdd#branch"]
    rows = [[x] + [0.6 + drift * x / tree.POWER_UP] * count + [1.0 - x * 1e8, x, 1e-3]
            for x in t]
    return names, rows


def test_held_state_reads_the_last_row_and_lets_thermal_nodes_drift(tmp_path):
    names, rows = power_rows(1200)
    write_power(tmp_path / "power.txt", names, rows)
    state = tree.held_state(tmp_path / "power.txt")
    assert state["n5"] == pytest.approx(0.6) and "xq1.t" in state
    assert "time" not in state and "vdd#branch" not in state


def test_held_state_refuses_a_moving_or_short_or_missing_run(tmp_path):
    names, rows = power_rows(1200, drift=0.5)
    write_power(tmp_path / "moving.txt", names, rows)
    with pytest.raises(tree.TreeError):
        tree.held_state(tmp_path / "moving.txt")
    names, rows = power_rows(1200)
    write_power(tmp_path / "short.txt", names, rows[:30])
    with pytest.raises(tree.TreeError):
        tree.held_state(tmp_path / "short.txt")
    names, rows = power_rows(20)
    write_power(tmp_path / "few.txt", names, rows)
    with pytest.raises(tree.TreeError):
        tree.held_state(tmp_path / "few.txt")
    with pytest.raises(tree.TreeError):
        tree.held_state(tmp_path / "none.txt")
    (tmp_path / "garbled.txt").write_text("time n0 n1\n0 0.6\n")
    with pytest.raises(spice.SpiceError):
        tree.held_state(tmp_path / "garbled.txt")


def window_of(text):
    found = {}
    for kind, value in re.findall(r"set_input_delay\s+-clock\s+ck250\s+-(min|max)\s+([\d.]+)"
                                  r"\s+\[get_ports \{lines\[\*\]\}\]", text):
        if kind in found:
            raise ValueError(f"two -{kind} delays")
        found[kind] = float(value)
    if set(found) != {"min", "max"}:
        raise ValueError("the window needs one -min and one -max delay on lines[*]")
    return found


def rows_of(config):
    rows = {r["name"]: r for r in config.get("spec", [])}
    try:
        return {"min": rows["tree_delay_min"]["min"], "max": rows["tree_delay_max"]["max"]}
    except KeyError as exc:
        raise ValueError(f"missing row or bound {exc}") from exc


def test_window_file_and_rows_agree():
    sdc = window_of((ROOT / "rtl/tree_window.sdc").read_text())
    config = tomllib.loads((ROOT / "signoff/korspec.toml").read_text())
    assert rows_of(config) == sdc
    assert 0 < sdc["min"] < sdc["max"] < 2.0


def test_window_reader_refuses_garbled_files():
    with pytest.raises(ValueError):
        window_of("set_input_delay -clock ck250 -min 0.1 [get_ports {lines[*]}]\n")
    with pytest.raises(ValueError):
        window_of("set_input_delay -clock ck250 -min 0.1 [get_ports {lines[*]}]\n" * 2)
    with pytest.raises(ValueError):
        rows_of({"spec": [{"name": "tree_delay_min", "min": 0.1}]})


def test_corner_names_hold_locked_and_crossed_corners():
    names = tree.corner_names()
    assert {"typ", "slow", "fast", "cold", "fast_cold_rcwide"} <= names
    assert "fast_cold" not in names


def test_corner_names_refuse_missing_or_empty_files(tmp_path):
    empty = tmp_path / "empty.toml"
    empty.write_text('include = "x.toml"\n')
    with pytest.raises(tree.TreeError):
        tree.corner_names([str(tmp_path / "none.toml")])
    with pytest.raises(tree.TreeError):
        tree.corner_names([str(empty)])


def test_settings_refuse_an_unknown_corner(tmp_path, monkeypatch):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* x\n")
    env = {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": tmp_path / "cells.spice",
           "SIGNOFF_DIR": tmp_path, "SIGNOFF_VDD": "1.26", "SIGNOFF_VCC": "2.625"}
    for key, value in env.items():
        monkeypatch.setenv(key, str(value))
    monkeypatch.setenv("SIGNOFF_CORNER", "fast_cold_rcwide")
    assert tree.settings()["corner"] == "fast_cold_rcwide"
    monkeypatch.setenv("SIGNOFF_CORNER", "fastest")
    with pytest.raises(tree.TreeError):
        tree.settings()


def test_power_up_runs_again_finer_only_on_a_step_too_small():
    from korspec import spice
    seen = []

    def stops_once(deck, file):
        seen.append(deck.split("tran 1p ")[1].split("\n")[0])
        if len(seen) == 1:
            raise spice.SpiceError("x\ndoAnalyses: TRAN:  Timestep too small; time = 1.25e-10")
        return "ran"

    assert tree.power_up(["* deck"], ".", "tree", runner=stops_once) == "ran"
    assert [s.split()[-1] for s in seen] == ["1.0e-11", "2.0e-12"]

    def other_failure(deck, file):
        raise spice.SpiceError("x\nsingular matrix")

    with pytest.raises(spice.SpiceError):
        tree.power_up(["* deck"], ".", "tree", runner=other_failure)

    def always_stops(deck, file):
        raise spice.SpiceError("x\nTimestep too small")

    with pytest.raises(spice.SpiceError):
        tree.power_up(["* deck"], ".", "tree", runner=always_stops)
