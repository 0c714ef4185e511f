"""Tests of the tree bench's comparison and of its window against the flow's constraint."""
import importlib.util
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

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


def test_lines_are_independent():
    sent = tree.line_bits(300)
    for a in range(len(sent)):
        for b in range(len(sent)):
            if a != b:
                for shift in range(48):
                    same = np.count_nonzero(sent[a][shift:shift + 136] == sent[b][:136])
                    assert same < 111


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
    config = tomllib.loads((ROOT / "benches/tree.toml").read_text())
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


step_spec = importlib.util.spec_from_file_location("tree_step", ROOT / "benches" / "tree_step.py")
tree_step = importlib.util.module_from_spec(step_spec)
step_spec.loader.exec_module(tree_step)


def test_step_deck_carries_the_line_asked_for():
    data = tree_step.carried(8).split()[1:10]
    assert data[0] == "cmerr" and data[8] == "cm0" and data[1:8] == [f"cm{b}" for b in range(1, 8)]
    assert tree_step.carried(0).split()[1:10] == [tree.data_name(b) for b in range(9)]
    assert tree_step.carried(3).split()[1:5] == ["cm3", "cm1", "cm2", "cm0"]
