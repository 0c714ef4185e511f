"""Tests of the netlist walk and the terminal-difference measurement."""
import numpy as np
import pytest

from korspec import netlist, stress

CELL = """* two-level test netlist
.subckt inv a y vdd gnd w=1u
XMN y a gnd gnd sg13_lv_nmos w={w} l=0.13u
XMP y a vdd vdd sg13_lv_pmos w={2*w}
+ l=0.13u
C1 y gnd 5f
.ends inv
.subckt pair a y vdd gnd
X1 a m vdd gnd inv w=2u
X2 m y vdd gnd inv
XQ vdd m e gnd npn13G2 Nx=1
.ends pair
"""
TOP = "XP in out vdd 0 pair\n"


def test_walk_names_nets_as_ngspice_does():
    devices = netlist.thin_oxide_devices([CELL, TOP])
    names = {d.path: d.nodes for d in devices}
    assert set(names) == {"xp.x1.xmn", "xp.x1.xmp", "xp.x2.xmn", "xp.x2.xmp"}
    assert names["xp.x1.xmn"] == ("xp.m", "in", "0", "0")
    assert names["xp.x2.xmp"] == ("out", "xp.m", "vdd", "vdd")


def test_walk_refuses_a_wrong_port_count():
    with pytest.raises(ValueError):
        netlist.thin_oxide_devices([CELL, "XP in out vdd pair\n"])
    with pytest.raises(ValueError):
        netlist.thin_oxide_devices([".subckt open a\nXM a a a a sg13_lv_nmos\n"])


def blocks_of(data, rows=3):
    for i in range(0, data.shape[0], rows):
        yield data[i:i + rows]


def test_worst_terminal_difference_known_answer():
    devices = netlist.thin_oxide_devices([CELL, TOP])
    t = np.linspace(0, 1e-9, 11)
    vdd = np.full(t.shape, 1.2)
    vin = np.where(t > 0.5e-9, 1.2, 0.0)
    m = 1.2 - vin
    out = vin.copy()
    m[7] = -0.15          # a kick below ground on the middle net
    column = {"vdd": 1, "in": 2, "xp.m": 3, "out": 4}
    data = np.column_stack([t, vdd, vin, m, out])
    worst = stress.worst(devices, blocks_of(data), column)
    by_name = dict(zip([d.path for d in devices], worst))
    # the first inverter's devices see m: 1.2 V - (-0.15 V) against vdd
    assert by_name["xp.x1.xmp"] == pytest.approx(1.35)
    assert by_name["xp.x1.xmn"] == pytest.approx(1.35)
    assert by_name["xp.x2.xmp"] == pytest.approx(1.35)
    # from a start after the kick only the rails remain
    later = stress.worst(devices, blocks_of(data), column, start=0.8e-9)
    assert later.max() == pytest.approx(1.2)


def test_worst_takes_either_sign_and_any_block():
    devices = netlist.thin_oxide_devices([CELL, TOP])
    t = np.linspace(0, 1e-9, 11)
    vdd = np.full(t.shape, 1.2)
    for bump in (1.45, -0.25):
        out = np.zeros_like(t)
        out[3] = bump
        data = np.column_stack([t, vdd, np.zeros_like(t), np.full(t.shape, 1.2), out])
        column = {"vdd": 1, "in": 2, "xp.m": 3, "out": 4}
        worst = stress.worst(devices, blocks_of(data, rows=2), column)
        assert worst.max() == pytest.approx(max(1.45, 1.2 + 0.25))


def test_worst_refuses_missing_or_garbled_waves():
    devices = netlist.thin_oxide_devices([CELL, TOP])
    t = np.linspace(0, 1e-9, 11)
    data = np.column_stack([t, t, t, t])
    with pytest.raises(ValueError):
        stress.worst(devices, blocks_of(data), {"vdd": 1, "in": 2, "xp.m": 3})
    data = np.column_stack([t, t, t, t, t])
    data[4, 2] = np.nan
    with pytest.raises(ValueError):
        stress.worst(devices, blocks_of(data), {"vdd": 1, "in": 2, "xp.m": 3, "out": 4})
