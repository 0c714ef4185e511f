"""Tests of the binary raw-file reader."""
import numpy as np
import pytest

from korspec import raw


def write(path, names, rows, header_extra=""):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
    text = "\n".join(lines) + "\n" + header_extra + "Binary:\n"
    path.write_bytes(text.encode() + np.asarray(rows, dtype="<f8").tobytes())


def test_reads_columns_by_net(tmp_path):
    path = tmp_path / "a.raw"
    rows = [[0.0, 1.0, -1.0], [1e-12, 2.0, -2.0], [2e-12, 3.0, -3.0]]
    write(path, ["time", "v(xa.n1)", "v(out)"], rows)
    data = raw.Raw(path)
    assert data.points == 3
    assert data.time() == pytest.approx([0.0, 1e-12, 2e-12])
    assert data.wave("xa.n1") == pytest.approx([1.0, 2.0, 3.0])
    assert data.wave("v(out)") == pytest.approx([-1.0, -2.0, -3.0])
    blocks = list(data.blocks(rows=2))
    assert [b.shape[0] for b in blocks] == [2, 1]


def test_refuses_missing_or_garbled_files(tmp_path):
    with pytest.raises(raw.RawError):
        raw.Raw(tmp_path / "none.raw")
    path = tmp_path / "b.raw"
    path.write_text("Title: x\nVariables:\n")
    with pytest.raises(raw.RawError):
        raw.Raw(path)
    write(path, ["v(a)", "time"], [[0.0, 0.0], [1.0, 1.0]])
    with pytest.raises(raw.RawError):
        raw.Raw(path)
    write(path, ["time", "v(a)"], [[1.0, 0.0], [0.5, 1.0]])
    with pytest.raises(raw.RawError):
        raw.Raw(path).time()
    write(path, ["time", "v(a)"], [[0.0, 0.0], [1.0, 1.0]])
    with pytest.raises(raw.RawError):
        raw.Raw(path).wave("b")
