"""ngspice binary raw files, read in row blocks so that large runs fit in memory."""
from pathlib import Path

import numpy as np


class RawError(RuntimeError):
    pass


def _name(text):
    """'v(xtree.ck1)' and 'xtree.ck1' both give 'xtree.ck1'."""
    text = text.lower()
    if text.startswith("v(") and text.endswith(")"):
        return text[2:-1]
    return text


class Raw:
    """One real transient plot: time and node voltages, columns by net name."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise RawError(f"missing raw file {path}")
        self.path = path
        with path.open("rb") as handle:
            header = b""
            while True:
                line = handle.readline()
                if not line:
                    raise RawError(f"{path}: no 'Binary:' section")
                if line.strip() == b"Binary:":
                    break
                header += line
            self.offset = handle.tell()
        fields, names = {}, []
        lines = header.decode("latin-1").splitlines()
        for index, line in enumerate(lines):
            if line.startswith("Variables:"):
                count = int(fields.get("no. variables", "0"))
                for row in lines[index + 1:index + 1 + count]:
                    parts = row.split()
                    if len(parts) < 3:
                        raise RawError(f"{path}: bad variable line {row!r}")
                    names.append(_name(parts[1]))
                break
            if ":" in line:
                key, value = line.split(":", 1)
                fields[key.strip().lower()] = value.strip()
        if "complex" in fields.get("flags", "").lower():
            raise RawError(f"{path}: complex data, expected a transient")
        if not names or names[0] != "time":
            raise RawError(f"{path}: the first variable is not time")
        self.names = names
        self.columns = {n: i for i, n in enumerate(names)}
        size = path.stat().st_size - self.offset
        width = 8 * len(names)
        self.points = size // width
        if self.points < 2:
            raise RawError(f"{path}: fewer than two points")
        self.data = np.memmap(path, dtype="<f8", mode="r", offset=self.offset,
                              shape=(self.points, len(names)))

    def index(self, net):
        key = _name(net)
        if key not in self.columns:
            raise RawError(f"{self.path}: net {net} was not saved")
        return self.columns[key]

    def time(self):
        t = np.array(self.data[:, 0])
        if (np.diff(t) <= 0).any():
            raise RawError(f"{self.path}: time does not increase")
        return t

    def wave(self, net):
        return np.array(self.data[:, self.index(net)])

    def blocks(self, rows=2000):
        """Successive row blocks (time and every column), for sweeps over all nets."""
        for start in range(0, self.points, rows):
            yield np.asarray(self.data[start:start + rows])
