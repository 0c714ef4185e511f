#!/usr/bin/env python3
"""Lane bench: PRBS7 through transmitter, channel, pads and the transistor slice.

Run by signoff as a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_CORNER set), or by hand with the same variables.
"""
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from korspec import bits as bitcheck  # noqa: E402
from korspec import energy, eye, prbs, pwl, spice  # noqa: E402

UI = 62.5e-12
RATE = 1 / UI
CORNERS = ("typ", "slow", "fast", "cold")
LEVELS = ["emfol_pair", "spec_pair", "div2", "demux12", "demux14", "cmos_branch", "cmos_load",
          "cmos_tree_lane", "rx_slice"]

# bench settings
PRBS_SEED = 0x5A          # victim PRBS7 start state
AGGRESSOR_ORDER = 9       # aggressor runs PRBS9 from its own seed
AGGRESSOR_SEED = 0x1C3
SETTLE_BITS = 40          # bias, dividers and AC coupling settle before the compared bits
COMPARED_BITS = 168       # at least 127 PRBS7 bits reach the demultiplexer outputs
TAIL_BITS = 56            # demultiplexer latency
THR_LSB = 2e-3            # slicer threshold step at its input
TAP_LSB = 1e-3            # tail tap step at the summer output
TAP_MAX = 63
THR_DATA_MAX = 100
THR_ERR_MAX = 200
PARK_CODE = 100           # dummy slicer threshold, parked at full scale

# supply groups of rx_slice, with the multiplier that takes the lane's carried
# CMOS branch to the whole tree (eight data branches and the error branch)
SUPPLIES = {
    "vcc_fe": ("vcc", 1), "vcc_dfe": ("vcc", 1), "vcc_clk": ("vcc", 1), "vcc_dmx": ("vcc", 1),
    "vcc_c2c": ("vcc", 1), "vdd_c2c": ("vdd", 1), "vdd_code": ("vdd", 1),
    "vdd_branch": ("vdd", 9), "vdd_div": ("vdd", 1), "vdd_load": ("vdd", 1),
}


class LaneError(RuntimeError):
    pass


def settings():
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
            "SIGNOFF_VCC"]
    missing = [n for n in need if not os.environ.get(n)]
    if missing:
        raise LaneError("missing environment: " + ", ".join(missing))
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in CORNERS:
        raise LaneError(f"unknown corner '{corner}' (expected one of {', '.join(CORNERS)})")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file() or path.stat().st_size == 0:
            raise LaneError(f"missing or empty input {path}")
    seed = os.environ.get("SIGNOFF_SEED", "")
    if seed and not seed.isdigit():
        raise LaneError(f"seed '{seed}' is not a whole number")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vcc = float(os.environ["SIGNOFF_VCC"])
    except ValueError as exc:
        raise LaneError(f"supply is not a number: {exc}") from exc
    return dict(corner=corner, header=header, netlist=netlist, vdd=vdd, vcc=vcc,
                folder=Path(os.environ["SIGNOFF_DIR"]))


def slice_ports():
    text = (ROOT / "cells/levels/rx_slice.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    m = re.search(r"^\.subckt\s+rx_slice\s+(.*)$", text, re.M | re.I)
    if not m:
        raise LaneError("cells/levels/rx_slice.spice has no .subckt rx_slice line")
    return [p for p in m.group(1).split() if "=" not in p]


def bits_of(code, width):
    return [(code >> i) & 1 for i in range(width)]


def signed_code(value, lsb, limit, width):
    """Sign-magnitude code of VALUE in steps of LSB: magnitude bits, then the sign bit."""
    code = int(round(abs(value) / lsb))
    clamped = code > limit
    code = min(code, limit)
    return bits_of(code, width) + [1 if value < 0 and code else 0], clamped


def code_levels(codes, vdd):
    """Static code pins as sources: port name -> volts."""
    levels = {}
    levels.update({f"tcode{i}": b * vdd for i, b in enumerate(bits_of(codes["term"], 5))})
    levels.update({f"boost{i}": b * vdd for i, b in enumerate(bits_of(codes["boost"], 3))})
    for name in ("ep", "en", "op", "on", "x", "d"):
        word, _ = signed_code(codes["thr_" + name] * THR_LSB, THR_LSB,
                              THR_ERR_MAX if name in ("x", "d") else THR_DATA_MAX, 8)
        levels.update({f"thr_{name}{i}": b * vdd for i, b in enumerate(word)})
    for k in (2, 3, 4):
        word, _ = signed_code(codes[f"tap{k}"] * TAP_LSB, TAP_LSB, TAP_MAX, 6)
        levels.update({f"tap{k}_{i}": b * vdd for i, b in enumerate(word)})
    levels["mute"] = 0.0
    return levels


def nrz_source(name, node_p, node_n, pattern, t0, vcm=0.0, swing=0.8):
    """Differential transmitter: 1.6 V EMF peak to peak behind 50 ohm a side, 20 ps edges,
    so 800 mVppd reach a matched load."""
    pts_p = pwl.nrz(pattern, UI, 20e-12, vcm + swing / 2, vcm - swing / 2, t0)
    pts_n = [(t, 2 * vcm - v) for t, v in pts_p]
    return (f"V{name}p {name}_ep 0 {pwl.spice_pwl(pts_p)}\n"
            f"V{name}n {name}_en 0 {pwl.spice_pwl(pts_n)}\n"
            f"R{name}p {name}_ep {node_p} 50\n"
            f"R{name}n {name}_en {node_n} 50\n")


def deck(cfg, victim, aggressor, codes, ck_delay, tstop, probes, wrfile):
    ports = slice_ports()
    levels = code_levels(codes, cfg["vdd"])
    lines = ["* korspec lane", f".include {cfg['header']}", f".include {cfg['netlist']}"]
    for level in LEVELS:
        path = ROOT / "cells/levels" / f"{level}.spice"
        if path.exists():
            lines.append(f".include {path}")
    lines.append(f".include {ROOT / 'benches/parts/channel.spice'}")

    # transmitter, AC coupling, transmit pads
    lines.append(nrz_source("tx", "txo_p", "txo_n", victim, 0.0))
    lines.append(nrz_source("ag", "ago_p", "ago_n", aggressor, 0.0))
    for side in ("p", "n"):
        lines.append(f"Cac_tx{side} txo_{side} ch_t{side} 100n")
        lines.append(f"Cac_ag{side} ago_{side} ch_a{side} 100n")
        lines.append(f"Cpad_tx{side} ch_t{side} 0 200f")
        lines.append(f"Cpad_ag{side} ch_a{side} 0 200f")
    lines.append("Xch ch_tp ch_tn ch_ap ch_an padp padn agr_p agr_n 0 channel")
    # aggressor far end: its own receiver, modelled as 50 ohm a side and 200 fF of pad
    for side in ("p", "n"):
        lines.append(f"Rag_rx{side} agr_{side} agr_cm 50")
        lines.append(f"Cag_rx{side} agr_{side} 0 200f")
    lines.append("Cag_cm agr_cm 0 10p")

    # clock: 8 GHz, 20 ps edges, 50 ohm a side, AC-coupled
    period = 2 * UI
    width = period / 2 - 20e-12
    lines.append(f"Vckp ck_ep 0 PULSE(-0.4 0.4 {ck_delay:.4e} 20p 20p {width:.4e} {period:.4e})")
    lines.append(f"Vckn ck_en 0 PULSE(0.4 -0.4 {ck_delay:.4e} 20p 20p {width:.4e} {period:.4e})")
    lines.append("Rckp ck_ep ck_op 50\nRckn ck_en ck_on 50")
    lines.append("Cckp ck_op ck8p 10p\nCckn ck_on ck8n 10p")

    # reference current, supplies by group, codes
    lines.append("Iref vcc_ref iref 100u\nVref vcc_ref 0 {vcc}")
    for name, (rail, _) in SUPPLIES.items():
        lines.append(f"V{name} {name} 0 {{{rail}}}")
    for name, value in levels.items():
        lines.append(f"Vc_{name} {name} 0 {value:.4f}")

    conn = []
    for port in ports:
        if port == "gnd":
            conn.append("0")
        else:
            conn.append(port)
    lines.append("Xrx " + " ".join(conn) + " rx_slice")

    lines.append(".options method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 maxord=2")
    lines.append(".control")
    lines.append("set wr_singlescale\nset wr_vecnames\noption numdgt=7")
    lines.append(f"tran 0.5p {tstop:.4e} 0 1p")
    lines.append("wrdata " + wrfile + " " + " ".join(probes))
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def main():
    started = time.process_time()
    cfg = settings()
    print(f"lane corner {cfg['corner']}")
    raise LaneError("lane bench not complete yet")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, spice.SpiceError) as exc:
        print(f"lane: {exc}", file=sys.stderr)
        sys.exit(1)
