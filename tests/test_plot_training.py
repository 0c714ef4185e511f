import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("plot_training", ROOT / "model" / "plot_training.py")
plot_training = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_training)


def test_trace_read_by_column(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0.1000 16 0 0 0 0 0 0 0\n2.5000 15 9 -7 131 -2 3 6 0\n")
    trace = plot_training.read_trace(path)
    assert list(trace["thr_x"]) == [0, 131]
    assert list(trace["tap2"]) == [0, -2]
    assert trace["time_us"][1] == pytest.approx(2.5)


@pytest.mark.parametrize("text", ["0.1 16 0 0 0 0 0 0 0\n",
                                  "0.1 16 0 0 0 0 0 0 0\n0.2 16 0 0 13 1 1 273.5\n",
                                  "0.3 16 0 0 0 0 0 0 0\n0.2 16 0 0 0 0 0 0 0\n",
                                  "0.1 16 0 0 0 0 0 0 0\n0.2 sixteen 0 0 0 0 0 0 0\n"])
def test_garbled_trace_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        plot_training.read_trace(path)
