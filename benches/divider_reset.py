#!/usr/bin/env python3
"""Divider reset bench: the HBT divider chain and the CMOS tree's clocks, released from
reset at several instants across an 8 GHz period."""
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from korspec import pwl, spice  # noqa: E402

UI = 62.5e-12
CK_START = 0.2e-9            # the bench clock's first edge
# Each copy of the chain leaves reset at its own instant, a quarter of the 8 GHz period
# apart and over more than one period, so the chains start on different 8 GHz edges.
RELEASES = 1.0e-9 + 2 * UI / 4 * np.arange(6)
RESET_EDGE = 50e-12
RESET_SOURCE = 1e3           # ohm, a logic output
SETTLE = 0.5e-9              # the held state settles after the supplies and clock start
TSTOP = 7.5e-9
LAUNCH_BIT = 8 * UI          # one launch period, 2 GHz
PROBES = ("ckbp", "ckbn", "c4p", "c4n", "c2p", "c2n", "c2qp", "c2qn", "c1qp", "c1qn", "ck1",
          "ck500", "ck250")


class BenchError(RuntimeError):
    pass


def settings():
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [n for n in need if not os.environ.get(n)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file() or path.stat().st_size == 0:
            raise BenchError(f"missing or empty input {path}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError as exc:
        raise BenchError(f"vdd is not a number: {exc}") from exc
    return dict(header=header, netlist=netlist, vdd=vdd, folder=Path(os.environ["SIGNOFF_DIR"]))


def deck(cfg, releases, wrfile):
    """One clock source and its terminated buffer; behind it one copy of the slice's
    divider chain per release instant, each with its own unterminated buffer (as the
    slice's second buffer), reset buffer, cml2cmos and the tree's clocks with the
    clock pins of nine branches."""
    lines = ["* korspec divider reset", f".include {cfg['header']}", f".include {cfg['netlist']}"]
    for level in ("div2", "cmos_clocks", "cmos_load"):
        lines.append(f".include {ROOT / 'cells/levels' / (level + '.spice')}")
    lines += ["Vcc vcc 0 {vcc}", "Vdd vdd 0 {vdd}", "Iref vcc iref 100u",
              "XBIAS iref vbn vtt vcc vdd 0 bias"]

    # 8 GHz, 20 ps edges, 50 ohm per side, AC-coupled, as in the lane
    clock = pwl.nrz([1, 0] * int(TSTOP / (2 * UI) + 2), UI, 20e-12, 0.4, -0.4, start=CK_START,
                    initial=0.0)
    lines.append(pwl.source_line("Vckp", "ck_ep", "0", clock))
    lines.append(pwl.source_line("Vckn", "ck_en", "0",
                                 np.column_stack([clock[:, 0], -clock[:, 1]])))
    lines += ["Rckp ck_ep ck_op 50", "Rckn ck_en ck_on 50", "Cckp ck_op ck8p 10p",
              "Cckn ck_on ck8n 10p", "XCKA ck8p ck8n ckap ckan vbn vcc 0 clkbuf"]

    for k, release in enumerate(releases):
        lines += [f"Vr{k} rs{k} 0 PWL(0 {{vdd}} {release:.4e} {{vdd}} "
                  f"{release + RESET_EDGE:.4e} 0)",
                  f"Rr{k} rs{k} reset{k} {RESET_SOURCE:g}",
                  # the slice's reset buffer
                  f"XMR1{k} rstb{k} reset{k} 0 0 sg13_lv_nmos w=0.5u l=0.13u",
                  f"XMR2{k} rstb{k} reset{k} vdd vdd sg13_lv_pmos w=1u l=0.13u",
                  f"XMR3{k} rst{k} rstb{k} 0 0 sg13_lv_nmos w=1u l=0.13u",
                  f"XMR4{k} rst{k} rstb{k} vdd vdd sg13_lv_pmos w=2u l=0.13u",
                  f"XCKB{k} ck8p ck8n ckbp{k} ckbn{k} vbn vcc 0 clkbuf rterm=5k",
                  f"XD4{k} ckbp{k} ckbn{k} c4p{k} c4n{k} c4qp{k} c4qn{k} rst{k} vbn vcc 0 div2 "
                  "itail=1.2m",
                  f"XD2{k} c4p{k} c4n{k} c2p{k} c2n{k} c2qp{k} c2qn{k} rst{k} vbn vcc 0 div2 "
                  "itail=0.6m iefi=0.2m iefq=0.6m",
                  f"XD1{k} c2p{k} c2n{k} c1p{k} c1n{k} c1qp{k} c1qn{k} rst{k} vbn vcc 0 div2_l1 "
                  "itail=0.4m",
                  f"XC{k} c1qp{k} c1qn{k} ck1c{k} ck1cb{k} vbn vcc vdd 0 cml2cmos",
                  f"XT{k} ck1c{k} ck1cb{k} ck1{k} ck1b{k} ck500{k} ck500b{k} ck250{k} ck250b{k} "
                  f"ck250o{k} rst{k} vdd 0 cmos_clocks",
                  f"XL{k} ck1{k} ck1b{k} ck500{k} ck500b{k} ck250{k} ck250b{k} vdd 0 cmos_load n=9",
                  # wire est, as in rx_slice
                  f"Cw1{k} rst{k} 0 30f", f"Cw2{k} rstb{k} 0 5f", f"Cw3{k} c1qp{k} 0 10f",
                  f"Cw4{k} c1qn{k} 0 10f", f"Cw5{k} ck1c{k} 0 10f"]

    probes = [f"v({name}{k})" for k in range(len(releases)) for name in PROBES]
    lines.append(".options method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 maxord=2 "
                 "gminfactor=100")
    lines += [".control", "save " + " ".join(probes), f"tran 1p {TSTOP:.4e} 0 2p",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"wrdata {wrfile} " + " ".join(probes), ".endc", ".end", ""]
    return "\n".join(lines), probes


def crossings(t, v, rising=True):
    """Times at which V crosses zero, interpolated; rising or falling."""
    s = np.sign(v)
    idx = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0)) if rising else \
        np.flatnonzero((s[:-1] > 0) & (s[1:] <= 0))
    return t[idx] - v[idx] * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def start(t, signals, release, vdd, held_from):
    """One start: the edges made while reset was held, the first 2 GHz launch edge
    after release, the launches from it to the first rising ck250, and the first
    rising ck1's delay from the release. SIGNALS maps a probe name to its wave."""
    differential = {name: signals[name + "p"] - signals[name + "n"]
                    for name in ("c4", "c2", "c2q", "c1q")}
    single = {name: signals[name] - vdd / 2 for name in ("ck1", "ck500", "ck250")}
    held = 0
    for wave in list(differential.values()) + list(single.values()):
        for rising in (True, False):
            edges = crossings(t, wave, rising)
            held += int(np.count_nonzero((edges > held_from) & (edges < release)))
    launches = crossings(t, differential["c2q"])
    launches = launches[launches > release]
    ck250 = crossings(t, single["ck250"])
    ck250 = ck250[ck250 > release]
    ck1 = crossings(t, single["ck1"])
    ck1 = ck1[ck1 > release]
    if launches.size < 2 or ck250.size == 0 or ck1.size == 0:
        raise BenchError(f"the chain released at {release * 1e9:.3f} ns made no launch, "
                         "ck1 or ck250 edge after it")
    if (np.diff(launches) > 1.5 * LAUNCH_BIT).any() or (np.diff(launches) < 0.5 * LAUNCH_BIT).any():
        raise BenchError(f"the chain released at {release * 1e9:.3f} ns launches irregularly")
    count = int(np.count_nonzero(launches < ck250[0]))
    return dict(held=held, first_launch=float(launches[0]), count=count,
                ck1_after=float(ck1[0] - release))


def main():
    cfg = settings()
    folder = cfg["folder"]
    text, probes = deck(cfg, RELEASES, "reset.txt")
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(text, folder, "reset.sp")
    waves = spice.read_wrdata(folder / "reset.txt", probes)
    t = waves["time"]
    found = []
    for k, release in enumerate(RELEASES):
        signals = {name: waves[f"v({name}{k})"] for name in PROBES}
        one = start(t, signals, release, cfg["vdd"], CK_START + SETTLE)
        found.append(one)
        print(f"release {release * 1e9:.4f} ns: first launch {one['first_launch'] * 1e9:.4f} ns, "
              f"{one['count']} launches to the first rising ck250, first ck1 "
              f"{one['ck1_after'] * 1e9:.3f} ns after release, {one['held']} edges held")
    counts = [one["count"] for one in found]
    # the launch grid the chain starts on, in 8 GHz periods from the clock's first edge
    grids = {round((one["first_launch"] - CK_START) / (2 * UI)) for one in found}
    print(f"reset_starts = {len(found)}")
    print(f"reset_start_edges = {len(grids)}")
    print(f"reset_held_edges = {sum(one['held'] for one in found)}")
    print(f"reset_phase_spread = {max(counts) - min(counts)}")
    print(f"reset_launches_to_ck250 = {min(counts)}")
    print(f"reset_ck1_after_ns = {min(one['ck1_after'] for one in found) * 1e9:.3f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError, ValueError) as exc:
        print(f"divider_reset: {exc}", file=sys.stderr)
        sys.exit(1)
