"""Running ngspice decks and reading what they write."""
import os
import re
import subprocess
from pathlib import Path

import numpy as np

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SpiceError(RuntimeError):
    pass


def spiceinit_text(hspice=True):
    """The kit's OSDI models, one thread, and HSPICE compatibility unless HSPICE is
    false. In that mode ngspice solves every point of a DC sweep from the junction
    start (its dctrcurv.c), which away from 27 C falls back to gmin stepping at every
    point; in its own mode a point starts from the one before."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SpiceError("PDK_ROOT is not set")
    osdi = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1"] + (["set ngbehavior=hsa"] if hspice else [])
    for name in OSDI:
        path = osdi / name
        if not path.exists():
            raise SpiceError(f"missing OSDI model {path}")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


def allowed_out(line, allow):
    """LINE without the phrases in ALLOW, in any case."""
    for phrase in allow:
        line = re.sub(re.escape(phrase), "", line, flags=re.I)
    return line


def _ngspice(command, folder, name, timeout, allow=()):
    """Run COMMAND in FOLDER, keep its log beside the deck, and fail on any error line.
    The phrases in ALLOW do not make a line an error line; the caller that allows one
    checks the result itself."""
    try:
        proc = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SpiceError(f"ngspice timed out after {timeout} s on {folder / name}") from exc
    out = proc.stdout + proc.stderr
    (folder / (name + ".log")).write_text(out)
    bad = [l for l in out.splitlines()
           if re.search(r"\b(error|fatal|singular matrix|timestep too small|aborted)\b",
                        allowed_out(l, allow), re.I)
           and "no error" not in l.lower()]
    if proc.returncode != 0 or bad:
        tail = "\n".join((bad or out.splitlines())[-15:])
        raise SpiceError(f"ngspice failed in {folder / name} (exit {proc.returncode}):\n{tail}")
    return out


def run(deck, folder, name="deck.sp", timeout=3600, kit=True, hspice=True, allow=()):
    """Write DECK (text) into FOLDER and run ngspice in batch mode there.

    Returns ngspice's output. Raises SpiceError when ngspice fails, times out
    or reports an error, so that a failed simulation is never read as a pass.
    HSPICE and ALLOW as for spiceinit_text and _ngspice.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if kit:
        (folder / ".spiceinit").write_text(spiceinit_text(hspice))
    (folder / name).write_text(deck)
    return _ngspice(["ngspice", "-b", name], folder, name, timeout, allow)


def figures(text):
    """Read 'name = number' lines (ngspice meas and echo output)."""
    found = {}
    for line in text.splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)", line)
        if m:
            found[m.group(1).lower()] = float(m.group(2))
    return found


def read_wrdata(path, names):
    """Read a file written by 'wrdata' with wr_singlescale and wr_vecnames set.

    Returns a dict of numpy arrays: 'time' (or the scale) and each of NAMES.
    """
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"missing waveform file {path}")
    with path.open() as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.size == 0:
        raise SpiceError(f"empty waveform file {path}")
    if len(header) != data.shape[1]:
        raise SpiceError(f"{path}: {len(header)} names for {data.shape[1]} columns")
    columns = {h.lower(): data[:, i] for i, h in enumerate(header)}
    out = {"time": data[:, 0]}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise SpiceError(f"{path}: no column {name} (has {', '.join(header[:8])} ...)")
        out[name] = columns[key]
    return out


def run_batch(folder, name, rawfile, timeout=3600):
    """ngspice -b on FOLDER/NAME with its waveforms written to RAWFILE (binary).

    The deck has no .control section, so ngspice streams the saved vectors to the
    file instead of holding them. Raises SpiceError as run() does.
    """
    folder = Path(folder)
    out = _ngspice(["ngspice", "-b", "-r", str(rawfile), name], folder, name, timeout)
    if not Path(rawfile).is_file():
        raise SpiceError(f"ngspice wrote no waveforms to {rawfile}")
    return out
