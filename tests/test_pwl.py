import shutil

import numpy as np
import pytest

from korspec.pwl import clock, differential_subckt, nrz, source_line, spice_pwl, write_points, write_subckt

UI = 62.5e-12
EDGE = 20e-12


def test_levels_and_crossings():
    bits = [0, 1, 1, 0, 1]
    t, v = nrz(bits, UI, EDGE, 0.4, -0.4, start=100e-12).T
    centres = 100e-12 + (np.arange(5) + 0.5) * UI
    assert np.allclose(np.interp(centres, t, v), [-0.4, 0.4, 0.4, -0.4, 0.4])
    # 50 % on the boundary, 0-100 % over EDGE
    rise = 100e-12 + UI
    assert np.interp(rise, t, v) == pytest.approx(0.0, abs=1e-12)
    assert np.interp(rise - EDGE / 2, t, v) == pytest.approx(-0.4)
    assert np.interp(rise + EDGE / 4, t, v) == pytest.approx(0.2)
    fall = 100e-12 + 3 * UI
    assert np.interp(fall + EDGE / 4, t, v) == pytest.approx(-0.2)
    assert t[-1] == pytest.approx(100e-12 + 5 * UI)


def test_start_at_zero():
    t, v = nrz([1, 0, 1], UI, EDGE, 0.4, -0.4).T
    assert t[0] == 0.0 and v[0] == 0.4
    assert np.interp(UI, t, v) == pytest.approx(0.0, abs=1e-12)


def test_initial_level():
    t, v = nrz([0, 1], UI, EDGE, 0.4, -0.4, start=UI, initial=0.0).T
    assert np.interp([0.0, UI - EDGE / 2, UI, 1.5 * UI, 2 * UI, 2.5 * UI], t, v) == \
        pytest.approx([0.0, 0.0, -0.2, -0.4, 0.0, 0.4])
    with pytest.raises(ValueError):
        nrz([0, 1], UI, EDGE, 0.4, -0.4, start=EDGE / 2, initial=0.0)


def test_levels_not_swapped():
    t, v = nrz([1, 0], UI, EDGE, 0.3, -0.1, start=UI).T
    assert np.interp(1.5 * UI, t, v) == pytest.approx(0.3)
    assert np.interp(2.5 * UI, t, v) == pytest.approx(-0.1)


def test_clock():
    t, v = clock(125e-12, 15e-12, 1.0, 0.0, cycles=3, start=50e-12).T
    period = 125e-12
    assert np.interp(50e-12 + period / 4, t, v) == pytest.approx(1.0)
    assert np.interp(50e-12 + 3 * period / 4, t, v) == pytest.approx(0.0)
    rising = 50e-12 + period
    assert np.interp(rising, t, v) == pytest.approx(0.5)
    assert np.interp(rising + 7.5e-12, t, v) == pytest.approx(1.0)


@pytest.mark.parametrize("bits, edge, start", [
    ([], EDGE, UI), ([0, 2], EDGE, UI), ([0, 1], UI, UI), ([0, 1], 0.0, UI), ([0, 1], EDGE, -UI),
])
def test_bad_input(bits, edge, start):
    with pytest.raises(ValueError):
        nrz(bits, UI, edge, 0.4, -0.4, start)


def test_source_text_round_trip():
    points = nrz([1, 0, 0, 1, 0, 1], UI, EDGE, 0.4, -0.4, start=UI)
    t, v = points.T
    text = differential_subckt("tx", points, common=1.0)
    assert text.startswith(".subckt tx p n gnd")
    blocks = text.split("vn n gnd PWL(")
    numbers_p = np.array(blocks[0].split("PWL(")[1].replace("+", " ").replace(")", " ").split(), float)
    numbers_n = np.array(blocks[1].split(".ends")[0].replace("+", " ").replace(")", " ").split(), float)
    assert np.allclose(numbers_p[0::2], t, rtol=0, atol=1e-18)
    assert np.allclose(numbers_p[1::2] - numbers_n[1::2], v)
    assert np.allclose((numbers_p[1::2] + numbers_n[1::2]) / 2, 1.0)


def test_source_line_rejects():
    with pytest.raises(ValueError):
        source_line("v1", "a", "0", [(0, 0), (1e-9, 1), (1e-9, 0)])
    with pytest.raises(ValueError):
        source_line("v1", "a", "0", [(0, 0), (1e-9, np.nan)])
    with pytest.raises(ValueError):
        spice_pwl([0, 1e-9, 2e-9])
    with pytest.raises(ValueError):
        write_points("unused.txt", [0, 1e-9], [0, 1, 2])


def test_pairs_accepted():
    points = [(t, -v) for t, v in nrz([1, 0, 1], UI, EDGE, 0.4, -0.4, start=UI)]
    text = spice_pwl(points)
    assert text.startswith("PWL(0 -0.4 ") and text.endswith(")")


def test_points_file(tmp_path):
    path = write_points(tmp_path / "tx.txt", [0, 1e-9], [0, 0.4], [0, -0.4])
    data = np.loadtxt(path)
    assert data.shape == (2, 3) and data[1, 2] == pytest.approx(-0.4)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_subckt_in_ngspice(tmp_path):
    from korspec.spice import figures, run

    points = nrz([0, 1, 1, 0], UI, EDGE, 0.4, -0.4, start=UI)
    write_subckt(tmp_path / "tx.spice", "tx", points, common=0.9)
    deck = "\n".join([
        "* pwl source",
        ".include tx.spice",
        "xtx p n 0 tx",
        "rp p 0 1meg",
        "rn n 0 1meg",
        ".tran 1p 320p",
        ".control",
        "run",
        "let diff = v(p) - v(n)",
        "meas tran cross when diff=0 rise=1",
        "meas tran level find diff at=156.25p",
        "meas tran common find v(p) at=156.25p",
        ".endc",
        ".end",
    ])
    found = figures(run(deck, tmp_path, kit=False))
    assert found["cross"] == pytest.approx(2 * UI, abs=0.2e-12)
    assert found["level"] == pytest.approx(0.4, abs=1e-6)
    assert found["common"] == pytest.approx(1.1, abs=1e-6)
