#!/usr/bin/env python3
"""Behavioural lane, a debug aid for the lane bench (no sign-off row uses it)."""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from korspec import bits as bitcheck  # noqa: E402
from korspec import eye, prbs, pwl, spice  # noqa: E402

UI = 62.5e-12
EDGE = 20e-12
EMF = 0.4              # a side, so 1.6 Vppd EMF and 800 mVppd into a matched load
DECK = Path(__file__).with_suffix(".sp")
LINES = 8
THR_LSB = 2e-3
TAP_LSB = 1e-3
TAP_MAX = 63

# pattern lengths in bits
PULSE_AT = 24
PULSE_BITS = 64
SETTLE = 40
COMPARED = 168
TAIL = 48
VICTIM_SEED = 0x5A
AGGRESSOR_SEED = 0x1C3


def stimulus(victim, aggressor, channel, codes, clock_start, strobe_first, tstop, probes, out):
    lines = [f"* stimulus written by {Path(__file__).name}",
             f".include {channel}",
             "Xtx vdp vdn adp adn vtp vtn atp atn 0 txside",
             "Xch vtp vtn atp atn padp padn arp arn 0 channel",
             "Xfar arp arn 0 farterm"]
    for node, pattern in (("vd", victim), ("ad", aggressor)):
        points = pwl.nrz(pattern, UI, EDGE, EMF, -EMF, start=UI, initial=0.0)
        lines.append(pwl.source_line(f"V{node}p", f"{node}p", "0", points))
        lines.append(pwl.source_line(f"V{node}n", f"{node}n", "0", points * [1, -1]))
    cycles = int(tstop / (2 * UI)) + 2
    lines.append(pwl.source_line("Vck8", "ck8", "0", pwl.clock(2 * UI, EDGE, 0.4, -0.4, cycles, clock_start)))
    for j in range(LINES):
        delay = strobe_first + j * UI - 20e-12
        lines.append(f"Vst{j} st{j} 0 PULSE(-0.4 0.4 {delay:.6e} 10p 10p 20p {LINES * UI:.6e})")
    lines += [f".param {name}={value:.6g}" for name, value in codes.items()]
    lines += [".options method=gear reltol=1e-3",
              f".tran 0.5p {tstop:.6e} 0 1p",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              "run",
              f"wrdata {out} " + " ".join(f"v({p})" for p in probes),
              ".endc"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, victim, aggressor, channel, codes, clock_start, strobe_first, probes):
    folder.mkdir(parents=True, exist_ok=True)
    tstop = (len(victim) + 2) * UI
    (folder / "lane_behavioural_stim.spice").write_text(
        stimulus(victim, aggressor, channel, codes, clock_start, strobe_first, tstop, probes, name + ".txt"))
    spice.run(DECK.read_text(), folder, name=name + ".sp", kit=False)
    data = spice.read_wrdata(folder / (name + ".txt"), [f"v({p})" for p in probes])
    return data["time"], {p: data[f"v({p})"] for p in probes}


def cursors(folder, channel):
    """Pulse response at the summer with no taps: peak time and h0..h4."""
    victim = np.zeros(PULSE_BITS, dtype=np.uint8)
    victim[PULSE_AT] = 1
    quiet = np.zeros(PULSE_BITS, dtype=np.uint8)
    codes = dict(h1=0, tap2=0, tap3=0, tap4=0)
    t, wave = simulate(folder, "pulse", victim, quiet, channel, codes, UI, UI, ["sume"])
    response = wave["sume"]
    peak = t[np.argmax(response)]
    baseline = np.interp(peak - 6 * UI, t, response)
    h = (np.interp(peak + UI * np.arange(5), t, response) - baseline) / 2
    return peak, h


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default="build/lane_behavioural")
    parser.add_argument("--channel", default=str(ROOT / "benches/parts/channel.spice"))
    args = parser.parse_args()
    folder = Path(args.folder).resolve()

    # zero-forcing codes from the pulse response
    peak, h = cursors(folder, args.channel)
    latency = peak - (PULSE_AT + 1.5) * UI
    h1 = round(h[1] / THR_LSB) * THR_LSB
    taps = [max(-TAP_MAX, min(TAP_MAX, round(x / TAP_LSB))) * TAP_LSB for x in h[2:]]
    codes = dict(h1=h1, tap2=taps[0], tap3=taps[1], tap4=taps[2])
    print(f"latency = {latency:.4e}")
    for k, value in enumerate(h):
        print(f"h{k} = {value:.5f}")

    # PRBS7 with the aggressor switching
    total = SETTLE + COMPARED + TAIL
    victim = prbs.prbs7(total, VICTIM_SEED)
    aggressor = prbs.prbs9(total, AGGRESSOR_SEED)
    centres = (np.arange(total) + 1.5) * UI + latency
    clock_start = (centres[0] - UI) % (2 * UI)   # ck8 falls on the even bits' centres
    strobe_first = centres[0] + UI
    probes = ["sume", "sumo"] + [f"l{j}" for j in range(LINES)]
    t, wave = simulate(folder, "prbs", victim, aggressor, args.channel, codes, clock_start, strobe_first,
                       probes)

    # line j holds its bit for 8 UI after its strobe
    first = SETTLE // LINES + 1
    frames = np.arange(first, int((t[-1] - strobe_first) / (LINES * UI)) - 1)
    lines = [bitcheck.sample(t, wave[f"l{j}"], strobe_first + j * UI + (frames * LINES + 4) * UI)
             for j in range(LINES)]
    found = bitcheck.compare(victim, lines, stride=LINES, window=SETTLE + 4 * LINES)
    print(f"aligned = {int(found.aligned)}")
    print(f"start = {found.start}")
    print(f"rotation = {found.rotation}")
    print(f"errors = {found.errors}")
    print(f"bits = {found.bits}")

    # summer eyes around the selected threshold
    thresholds = eye.speculative_thresholds(victim, h1)
    inner = np.arange(SETTLE, SETTLE + COMPARED)
    for phase, name in ((0, "e"), (1, "o")):
        chosen = inner[inner % 2 == phase]
        found_eye = eye.eye(t, wave["sum" + name], UI, centres[chosen], victim[chosen], thresholds[chosen])
        print(f"eye_{name}_height = {found_eye.height:.5f}")
        print(f"eye_{name}_width = {found_eye.width:.4f}")
        print(f"eye_{name}_left = {found_eye.left:.4f}")
        print(f"eye_{name}_right = {found_eye.right:.4f}")
        print(f"eye_{name}_upper = {found_eye.upper:.5f}")
        print(f"eye_{name}_lower = {found_eye.lower:.5f}")
    return 0 if found.aligned and found.errors == 0 else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError) as exc:
        print(f"lane_behavioural: {exc}", file=sys.stderr)
        sys.exit(1)
