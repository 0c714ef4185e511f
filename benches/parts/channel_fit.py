"""Channel generator: coupled RLGC ladder for two differential pairs.

Writes benches/parts/channel.spice. The response model below is the same
network as the netlist (cascaded 8x8 ABCD matrices), so the fit needs no
simulator; benches/channel_check.py measures the written file in ngspice.
"""
import argparse
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

HERE = Path(__file__).resolve().parent
OUT = HERE / "channel.spice"

# wires in their order across the board: aggressor pair, then victim pair
WIRES = ["ap", "an", "vp", "vn"]
TX = ["atp", "atn", "vtp", "vtn"]
RX = ["arp", "arn", "vrp", "vrn"]

P = dict(
    nsec=40,          # 10 ps a section: ladder cut-off near 32 GHz
    td_ladder=0.40e-9,
    td_line=0.35e-9,  # lossless T lines behind the ladder
    z_odd=50.0,       # per wire, 100 ohm differential
    k_pair=0.12,      # intra-pair coupling, equal L and C (no intra-pair FEXT)
    kc_x=0.010,       # inter-pair capacitive coupling (an-vp)
    k_x=0.05,         # inter-pair inductive coupling, fitted for FEXT
    k_2=0.010,        # two pitches apart (ap-vp, an-vn)
    k_3=0.005,        # three pitches apart (ap-vn)
    r_dc=4.0,         # per wire, whole trace
    skin_share=0.6,   # of the attenuation at 8 GHz, rest dielectric
    scale=1.0,        # loss scale, fitted for the 8 GHz loss
    n_skin=5,
    n_diel=4,
    fs_lo=50e6,       # skin corners
    fs_hi=50e9,
    band_s=(0.1e9, 40e9),
    fd_lo=0.3e9,      # dielectric corners; below them G no longer matters
    fd_hi=80e9,
    band_d=(0.3e9, 40e9),
    conn_l=0.30e-9,   # connector, per wire
    conn_c=0.10e-12,  # connector shunt: 55 ohm, 5.5 ps
    conn_k=0.04,      # connector inter-pair coupling (an-vp)
    conn_kp=0.10,     # connector intra-pair coupling
    r_ref=50.0,
    c_pad=200e-15,
)
F8 = 8e9
A8_DB = 15.4   # attenuation guess at 8 GHz, scaled by fit()


def fit_branches(lo, hi, n, shape, band):
    """Branch values g_k of sum g_k x_k^2/(1 + x_k^2), x_k = f/f_k, whose sum
    follows SHAPE(f) over BAND (least squares on the relative error); the
    corners f_k are spaced evenly in log frequency from LO to HI."""
    fk = np.geomspace(lo, hi, n)
    f = np.geomspace(*band, 400)
    x = (f[:, None] / fk[None, :]) ** 2
    basis = x / (1 + x) / shape(f)[:, None]
    g, *_ = np.linalg.lstsq(basis, np.ones(len(f)), rcond=None)
    if np.any(g <= 0):
        raise ValueError(f"branch fit has a non-positive value: {g}")
    return 2 * np.pi * fk, g


def branches(p):
    """Skin (series R||L) and dielectric (shunt R-C) branches for the whole trace.

    Real parts follow R = r8 sqrt(f/8 GHz) and G = g8 f/8 GHz within about
    2 % (skin) and 3 % (dielectric) over the fit bands; the imaginary parts
    (internal inductance, dispersive capacitance) follow from the branches.
    """
    a8 = p["scale"] * A8_DB / 8.686
    r8 = 2 * p["z_odd"] * a8 * p["skin_share"]           # skin R at 8 GHz, per wire
    g8 = 2 / p["z_odd"] * a8 * (1 - p["skin_share"])     # dielectric G at 8 GHz
    wk_s, rk = fit_branches(p["fs_lo"], p["fs_hi"], p["n_skin"],
                            lambda f: r8 * np.sqrt(f / F8), p["band_s"])
    wk_d, gk = fit_branches(p["fd_lo"], p["fd_hi"], p["n_diel"],
                            lambda f: g8 * f / F8, p["band_d"])
    return dict(rs=rk, ls=rk / wk_s, gd=gk, cd=gk / wk_d)


def skin_z(b, s):
    return sum(r * s * l / (r + s * l) for r, l in zip(b["rs"], b["ls"]))


def diel_y(b, s):
    return sum(s * c / (1 + s * c / g) for g, c in zip(b["gd"], b["cd"]))


def elements(p):
    """Whole-trace element values; main L and C hold the nominal line at 8 GHz."""
    b = branches(p)
    s8 = 2j * np.pi * F8
    kp = p["k_pair"]
    l_nom = p["z_odd"] * p["td_ladder"] / (1 - kp)
    cg_nom = p["td_ladder"] * (1 - kp) / (p["z_odd"] * (1 + kp))
    l_main = l_nom - skin_z(b, s8).imag / (2 * np.pi * F8)
    c_main = cg_nom - diel_y(b, s8).imag / (2 * np.pi * F8)
    cm_pair = kp * cg_nom / (1 - kp)
    cm_x = p["kc_x"] * cg_nom
    return dict(b=b, l=l_main, c=c_main, cm_pair=cm_pair, cm_x=cm_x)


def coupling(p):
    """Wire pairs (i, j, k_L, Cm) in wire order.

    Capacitance couples neighbours only; mutual inductance also reaches the
    wires two and three pitches away (the set of K couplings is complete).
    """
    e = elements(p)
    return e, [(0, 1, p["k_pair"], e["cm_pair"]), (1, 2, p["k_x"], e["cm_x"]),
               (2, 3, p["k_pair"], e["cm_pair"]), (0, 2, p["k_2"], 0.0),
               (1, 3, p["k_2"], 0.0), (0, 3, p["k_3"], 0.0)]


def abcd_series(z):
    n = z.shape[0]
    return np.block([[np.eye(n), z], [np.zeros((n, n)), np.eye(n)]])


def abcd_shunt(y):
    n = y.shape[0]
    return np.block([[np.eye(n), np.zeros((n, n))], [y, np.eye(n)]])


def chain(p):
    """The ladder as a list of steps, the same for model and netlist.

    Two halves of symmetric sections (half series, shunt, series, ..., shunt,
    half series), so each half shows its image impedance at both ends, with
    the connector between them.
    """
    m = p["nsec"] // 2
    half = [("S", 0.5)]
    for _ in range(m - 1):
        half += [("Y", 1.0), ("S", 1.0)]
    half += [("Y", 1.0), ("S", 0.5)]
    return half + [("C", 1.0)] + half


def line_matrices(p, e, pairs, s):
    """Series Z and shunt Y matrices of one whole section at complex frequency s."""
    nw, n, b = len(WIRES), p["nsec"], e["b"]
    z = np.eye(nw) * (p["r_dc"] + s * e["l"] + skin_z(b, s)) / n
    y = np.eye(nw) * (s * e["c"] + diel_y(b, s)) / n
    for i, j, k, cm in pairs:
        z[i, j] = z[j, i] = s * k * e["l"] / n
        y[i, i] += s * cm / n
        y[j, j] += s * cm / n
        y[i, j] = y[j, i] = -s * cm / n
    return z, y


def connector_matrix(p, s):
    nw = len(WIRES)
    zc = np.eye(nw) * s * p["conn_l"] / 2
    zc[0, 1] = zc[1, 0] = zc[2, 3] = zc[3, 2] = s * p["conn_kp"] * p["conn_l"] / 2
    zc[1, 2] = zc[2, 1] = s * p["conn_k"] * p["conn_l"] / 2
    zc[0, 2] = zc[2, 0] = zc[1, 3] = zc[3, 1] = s * p["conn_k"] / 2 * p["conn_l"] / 2
    zc[0, 3] = zc[3, 0] = s * p["conn_k"] / 4 * p["conn_l"] / 2
    return abcd_series(zc) @ abcd_shunt(np.eye(nw) * s * p["conn_c"]) @ abcd_series(zc)


def response(p, freqs):
    """Voltage transfer from source EMF (differential) to the far end.

    Returns (sdd21, fext): 50 ohm per side at both ends, c_pad per side at
    each end; sdd21 = 2 vd(victim rx) / emf_d(victim), fext the same from the
    aggressor's EMF. Mixed-mode S with a 100 ohm differential reference.
    """
    e, pairs = coupling(p)
    nw = len(WIRES)
    steps = chain(p)
    sdd21, fext = [], []
    for f in freqs:
        s = 2j * np.pi * f
        z, y = line_matrices(p, e, pairs, s)
        mats = {("S", 1.0): abcd_series(z), ("S", 0.5): abcd_series(z / 2),
                ("Y", 1.0): abcd_shunt(y), ("C", 1.0): connector_matrix(p, s)}
        pad = abcd_shunt(np.eye(nw) * s * p["c_pad"])
        t = pad
        for step in steps:
            t = t @ mats[step]
        th = 2 * np.pi * f * p["td_line"]
        z0 = p["r_ref"]
        line = np.block([[np.cos(th) * np.eye(nw), 1j * z0 * np.sin(th) * np.eye(nw)],
                         [1j * np.sin(th) / z0 * np.eye(nw), np.cos(th) * np.eye(nw)]])
        t = t @ line @ pad
        a, bb, c, d = t[:nw, :nw], t[:nw, nw:], t[nw:, :nw], t[nw:, nw:]
        rl = p["r_ref"]
        m = (a + bb / rl) + rl * (c + d / rl)
        vic = np.linalg.solve(m, np.array([0, 0, 0.5, -0.5]))
        agg = np.linalg.solve(m, np.array([0.5, -0.5, 0, 0]))
        sdd21.append(2 * (vic[2] - vic[3]))
        fext.append(2 * (agg[2] - agg[3]))
    return np.array(sdd21), np.array(fext)


def db(x):
    return 20 * np.log10(np.abs(x))


def fit(p, loss8=16.0, fext8=-35.0):
    p = dict(p)
    for _ in range(3):
        p["scale"] = brentq(lambda s: -db(response({**p, "scale": s}, [F8])[0][0]) - loss8,
                            0.5, 2.0, xtol=1e-5)
        p["k_x"] = brentq(lambda k: db(response({**p, "k_x": k}, [F8])[1][0]) - fext8,
                          p["kc_x"] + 1e-3, 0.4, xtol=1e-6)
    return p


def num(v):
    return f"{v:.6g}"


def netlist(p):
    e, pairs = coupling(p)
    b, n = e["b"], p["nsec"]
    lines = [
        "* channel: coupled RLGC board trace and connector, two differential pairs",
        "* generated by benches/parts/channel_fit.py (python3 benches/parts/channel_fit.py);",
        "* edit and rerun that script, not this file",
        "* wire order across the board: atp atn | vtp vtn (an-vp neighbours)",
        f"* ladder {n} sections, {p['td_ladder'] * 1e12:.0f} ps, connector in the middle;"
        f" T lines {p['td_line'] * 1e12:.0f} ps; skin {p['skin_share']:.0%} of the 8 GHz loss",
        ".subckt channel vtp vtn atp atn vrp vrn arp arn gnd",
    ]
    node = dict(zip(WIRES, TX))
    si = yi = 0
    for kind, frac in chain(p):
        if kind == "S":
            si += 1
            lines.append(f"* series {si}" + (", half" if frac < 1 else ""))
            for w in WIRES:
                o = f"{w}{si}"
                lines.append(f"R{w}{si} {node[w]} {o}a {num(frac * p['r_dc'] / n)}")
                lines.append(f"L{w}{si} {o}a {o}s0 {num(frac * e['l'] / n)}")
                ns = len(b["rs"])
                for k, (r, l) in enumerate(zip(b["rs"], b["ls"])):
                    nxt = o if k == ns - 1 else f"{o}s{k + 1}"
                    lines.append(f"RS{w}{si}_{k} {o}s{k} {nxt} {num(frac * r / n)}")
                    lines.append(f"LS{w}{si}_{k} {o}s{k} {nxt} {num(frac * l / n)}")
                node[w] = o
            for x, y, k, _ in pairs:
                wx, wy = WIRES[x], WIRES[y]
                lines.append(f"K{wx}{wy}{si} L{wx}{si} L{wy}{si} {num(k)}")
        elif kind == "Y":
            yi += 1
            for w in WIRES:
                o = node[w]
                lines.append(f"C{w}{si} {o} gnd {num(e['c'] / n)}")
                for k, (g, c) in enumerate(zip(b["gd"], b["cd"])):
                    lines.append(f"RD{w}{si}_{k} {o} {o}d{k} {num(n / g)}")
                    lines.append(f"CD{w}{si}_{k} {o}d{k} gnd {num(c / n)}")
            for x, y, _, cm in pairs:
                wx, wy = WIRES[x], WIRES[y]
                if cm > 0:
                    lines.append(f"CM{wx}{wy}{si} {node[wx]} {node[wy]} {num(cm / n)}")
        else:
            lines.append("* connector, between the two halves of the trace")
            for w in WIRES:
                lines.append(f"LC{w}1 {node[w]} {w}c {num(p['conn_l'] / 2)}")
                lines.append(f"CC{w} {w}c gnd {num(p['conn_c'])}")
                lines.append(f"LC{w}2 {w}c {w}k {num(p['conn_l'] / 2)}")
                node[w] = f"{w}k"
            for h in ("1", "2"):
                lines.append(f"KCa{h} LCap{h} LCan{h} {num(p['conn_kp'])}")
                lines.append(f"KCv{h} LCvp{h} LCvn{h} {num(p['conn_kp'])}")
                lines.append(f"KCx{h} LCan{h} LCvp{h} {num(p['conn_k'])}")
                lines.append(f"KCy{h} LCap{h} LCvp{h} {num(p['conn_k'] / 2)}")
                lines.append(f"KCz{h} LCan{h} LCvn{h} {num(p['conn_k'] / 2)}")
                lines.append(f"KCw{h} LCap{h} LCvn{h} {num(p['conn_k'] / 4)}")
    lines.append("* delay, lossless")
    for w, r in zip(WIRES, RX):
        lines.append(f"T{w} {node[w]} gnd {r} gnd z0={num(p['r_ref'])} td={num(p['td_line'])} rel=10")
    lines.append(".ends channel")
    lines += TXSIDE
    return "\n".join(lines) + "\n"


TXSIDE = """
* txside: bench transmitters for both pairs, 50 ohm a side, pad, board AC caps
* vdp vdn adp adn: PWL EMF sources to gnd, +-0.4 V a side, 20 ps ramps
* (1.6 Vppd EMF, 800 mVppd into a matched load)
.subckt txside vdp vdn adp adn vtp vtn atp atn gnd
RSvp vdp padvp 50
RSvn vdn padvn 50
RSap adp padap 50
RSan adn padan 50
* pad and ESD, transmit chip
CPvp padvp gnd 200f
CPvn padvn gnd 200f
CPap padap gnd 200f
CPan padan gnd 200f
* board AC coupling, 16 kHz corner into 100 ohm
CAvp padvp vtp 100n
CAvn padvn vtn 100n
CAap padap atp 100n
CAan padan atn 100n
.ends txside

* farterm: aggressor pair's far end, pad and 50 ohm a side
.subckt farterm arp arn gnd
CParp arp gnd 200f
CParn arn gnd 200f
RTarp arp gnd 50
RTarn arn gnd 50
.ends farterm
""".splitlines()


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=OUT)
    args = ap.parse_args()
    p = fit(P)
    args.out.write_text(netlist(p))
    f = np.array([1e9, 4e9, 8e9])
    s21, fx = response(p, f)
    print(f"scale = {p['scale']:.5f}")
    print(f"k_x = {p['k_x']:.5f}")
    for fi, a, x in zip(f, db(s21), db(fx)):
        print(f"{fi / 1e9:g} GHz: loss {-a:.3f} dB, fext {x:.3f} dB")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
