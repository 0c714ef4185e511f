"""Channel check: loss and FEXT, and the pulse response in ngspice against an FFT of S21.

Usage: python3 benches/channel_check.py [FOLDER] [--channel FILE] [--plot PNG]
"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from korspec.spice import SpiceError, figures, read_wrdata, run  # noqa: E402

CHANNEL = "benches/parts/channel.spice"
UI = 62.5e-12
EDGE = 20e-12
T0 = 50e-12        # pulse start
EMF = 0.8          # a side: 1.6 V differential EMF, 800 mV into a matched load
DF = 50e6          # ac grid; the FFT window is 1/DF = 20 ns
FMAX = 50e9
DT = 1e-12         # transient step and FFT time grid
TSTOP = 6e-9

PULSE_DECK = """* channel pulse: transient and fine ac, victim pair driven
.include {channel}
Vvp evp 0 dc 0 ac {emf} pwl(0 0 {t0} 0 {t1} {emf} {t2} {emf} {t3} 0)
Vvn evn 0 dc 0 ac {emf} 180 pwl(0 0 {t0} 0 {t1} -{emf} {t2} -{emf} {t3} 0)
Rvp evp tvp 50
Rvn evn tvn 50
Rap 0 tap 50
Ran 0 tan 50
Ctvp tvp 0 200f
Ctvn tvn 0 200f
Ctap tap 0 200f
Ctan tan 0 200f
X1 tvp tvn tap tan rvp rvn rap ran 0 channel
Crvp rvp 0 200f
Crvn rvn 0 200f
Crap rap 0 200f
Cran ran 0 200f
Rlvp rvp 0 50
Rlvn rvn 0 50
Rlap rap 0 50
Rlan ran 0 50
.options noinit
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin {npts} 0 {fmax}
let hr = real((v(rvp) - v(rvn)) / {emfd})
let hi = imag((v(rvp) - v(rvn)) / {emfd})
wrdata ac.txt hr hi
tran {dt} {tstop} 0 {dt}
let vd = v(rvp) - v(rvn)
wrdata tran.txt vd
echo "pulse_done = 1"
.endc
.end
"""


def fail(msg):
    print(f"channel_check: FAIL: {msg}", file=sys.stderr)
    sys.exit(1)


def loss_deck(channel):
    text = (ROOT / "benches/channel.sp").read_text()
    line = f".include {CHANNEL}"
    if line not in text:
        fail(f"benches/channel.sp does not include {CHANNEL}")
    return text.replace(line, f".include {channel}")


def pulse_deck(channel):
    return PULSE_DECK.format(
        channel=channel, emf=EMF, emfd=2 * EMF, t0=T0, t1=T0 + EDGE, t2=T0 + UI,
        t3=T0 + UI + EDGE, npts=int(round(FMAX / DF)) + 1, fmax=FMAX, dt=DT, tstop=TSTOP)


def fext_deck(channel):
    text = loss_deck(channel)
    start = text.index(".control")
    return text[:start] + """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 200 0.1g 20g
let fx = db(2 * (v(rvp2) - v(rvn2)))
wrdata fext.txt fx
.endc
.end
"""


def pulse_spectrum(f):
    """Differential EMF pulse (trapezoid, 62.5 ps between half points)."""
    width = UI
    centre = T0 + (UI + EDGE) / 2
    return 2 * EMF * width * np.sinc(f * width) * np.sinc(f * EDGE) * np.exp(-2j * np.pi * f * centre)


def fft_pulse(f, h, n_time):
    """Pulse response from H(f) on the grid k*DF, sampled every DT."""
    if not np.allclose(f, np.arange(len(f)) * DF, rtol=0, atol=DF * 1e-6):
        fail("ac grid is not k*DF from 0")
    spec = np.zeros(n_time // 2 + 1, complex)
    spec[:len(f)] = h * pulse_spectrum(f)
    spec[0] = spec[0].real
    return np.fft.irfft(spec, n_time) * n_time * DF


def cursors(t, v):
    """Main cursor at the peak (parabolic fit), then one UI apart."""
    i = int(np.argmax(v))
    y0, y1, y2 = v[i - 1], v[i], v[i + 1]
    frac = 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2)
    tpk = t[i] + frac * (t[1] - t[0])
    return tpk, [float(np.interp(tpk + k * UI, t, v)) for k in range(-1, 4)]


def plot(path, f, h, fext_f, fext):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    keep = (f > 0) & (f <= 20e9)
    ax.plot(f[keep] / 1e9, 20 * np.log10(np.abs(h[keep])), label="SDD21, victim pair")
    keep2 = (fext_f > 0) & (fext_f <= 20e9)
    ax.plot(fext_f[keep2] / 1e9, fext[keep2], label="FEXT, aggressor pair to victim pair")
    ax.axvline(8, color="grey", ls="--", lw=0.8)
    ax.text(8.2, -5, "8 GHz", color="grey")
    ax.set_xlim(0, 20)
    ax.set_ylim(-60, 0)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB")
    ax.set_title("channel: 50 ohm a side, 200 fF pads at both ends", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder", nargs="?", default=str(ROOT / "build/channel"))
    ap.add_argument("--channel", default=str(ROOT / CHANNEL))
    ap.add_argument("--plot", help="write the loss and FEXT plot here")
    args = ap.parse_args()
    channel = Path(args.channel).resolve()
    if not channel.is_file():
        fail(f"missing channel file {channel}")
    folder = Path(args.folder)

    try:
        out = run(loss_deck(channel), folder, name="channel.sp", kit=False)
    except SpiceError as exc:
        fail(str(exc))
    got = figures(out)
    for key in ("loss_db", "loss_4g_db", "loss_1g_db", "fext_db"):
        if key not in got:
            fail(f"benches/channel.sp printed no {key} (see {folder / 'channel.sp.log'})")

    try:
        out = run(pulse_deck(channel), folder, name="pulse.sp", kit=False)
        if "pulse_done" not in figures(out):
            raise SpiceError(f"pulse deck stopped early (see {folder / 'pulse.sp.log'})")
        ac = read_wrdata(folder / "ac.txt", ["hr", "hi"])
        tr = read_wrdata(folder / "tran.txt", ["vd"])
    except SpiceError as exc:
        fail(str(exc))

    f, h = ac["time"], ac["hr"] + 1j * ac["hi"]
    n_time = int(round(1 / (DF * DT)))
    y_fft = fft_pulse(f, h, n_time)
    t = np.arange(n_time) * DT
    y_tr = np.interp(t, tr["time"], tr["vd"], right=np.nan)
    inside = t <= tr["time"][-1]
    peak = float(np.max(y_tr[inside]))
    worst = float(np.max(np.abs(y_tr[inside] - y_fft[inside]))) / peak * 100

    tpk, cur = cursors(t[inside], y_tr[inside])
    centre = T0 + (UI + EDGE) / 2
    i8 = int(round(8e9 / DF))
    phase = np.unwrap(np.angle(h))
    print(f"loss_db = {got['loss_db']:.4f}")
    print(f"loss_4g_db = {got['loss_4g_db']:.4f}")
    print(f"loss_1g_db = {got['loss_1g_db']:.4f}")
    print(f"fext_db = {got['fext_db']:.4f}")
    print(f"delay_ps = {(tpk - centre) * 1e12:.1f}")
    print(f"phase_delay_8g_ps = {-phase[i8] / (2 * np.pi * f[i8]) * 1e12:.1f}")
    print(f"pulse_peak_mv = {peak * 1e3:.2f}")
    print(f"pulse_fft_worst_pct = {worst:.3f}")
    for name, v in zip(["pre1", "main", "post1", "post2", "post3"], cur):
        print(f"cursor_{name}_mv = {v * 1e3:.2f}")

    if args.plot:
        # FEXT curve: benches/channel.sp's circuit, written out
        try:
            out = run(fext_deck(channel), folder, name="fext.sp", kit=False)
            fx = read_wrdata(folder / "fext.txt", ["fx"])
        except SpiceError as exc:
            fail(str(exc))
        plot(args.plot, f, h * 2, fx["time"], fx["fx"])
        print(f"plot = {args.plot}")


if __name__ == "__main__":
    main()
