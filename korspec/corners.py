"""Corner names that the benches accept: the locked ones and the crossings."""
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FILES = ("signoff/korspec.limits.toml", "benches/crossed.toml")


class CornerError(RuntimeError):
    pass


def names(files=FILES, root=ROOT):
    found = []
    for name in files:
        path = Path(root) / name
        if not path.is_file():
            raise CornerError(f"missing corner file {path}")
        corners = tomllib.loads(path.read_text()).get("corner", [])
        if not corners:
            raise CornerError(f"no corner in {path}")
        found += [c["name"] for c in corners if c["name"] not in found]
    return tuple(found)
