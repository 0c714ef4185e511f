#!/usr/bin/env python3
"""Runs the logic on the model: training, the PRBS31 run and the model's eye."""
import argparse
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from korspec import model, prbs  # noqa: E402

BINARY = ROOT / "build/model/bench/tb_model"
# the lane's bits, so that the model's eye is read on the same pattern
LANE_BITS = 336
LANE_SEED = 0x5A
LANE_AGGRESSOR_ORDER = 9
LANE_AGGRESSOR_SEED = 0x1C3
REQUIRED = ("train_us", "train_failures", "term_code", "thr_ep", "thr_en", "thr_op", "thr_on", "thr_x", "tap2",
            "tap3", "tap4", "h1_code", "dlev_code")


def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", type=Path, help="parameter file")
    parser.add_argument("folder", type=Path, help="run folder")
    parser.add_argument("--prbs31-bits", type=int, default=1_000_000)
    parser.add_argument("--eye", action="store_true", help="read the eye on the lane's bits")
    parser.add_argument("--eye-bits", type=Path, help="sent bits for the eye, in place of the lane's")
    parser.add_argument("--eye-aggressor", type=Path, help="aggressor bits for the eye")
    parser.add_argument("--jitter-ps", type=float, default=None,
                        help="random jitter rms assumed for the margin at 1e-12 (needs --eye)")
    parser.add_argument("--binary", type=Path, default=BINARY)
    parser.add_argument("--noise-seed", type=int, default=1)
    parser.add_argument("--train-windows", type=int, default=0,
                        help="LMS windows written to the TRAIN register (0: the register default)")
    parser.add_argument("--timeout", type=float, default=600)
    parser.add_argument("--trace", type=Path, help="file for the codes at every change")
    return parser.parse_args(argv)


def write_bits(path, bits):
    Path(path).write_text(" ".join(str(int(b)) for b in bits) + "\n")


def main(argv=None):
    """One run with the options of ARGV; the model bench calls it in its own process,
    which saves a Python start per run."""
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    options = arguments(argv)
    folder = options.folder
    folder.mkdir(parents=True, exist_ok=True)
    if not options.params.is_file():
        raise model.ModelError(f"no parameter file {options.params}")
    plusargs = [f"+params={options.params.resolve()}", "+victim=prbs7",
                f"+noise_seed={options.noise_seed}", f"+prbs31_bits={options.prbs31_bits}",
                f"+train_windows={options.train_windows}"]
    if options.trace is not None:
        plusargs.append(f"+code_trace={options.trace.resolve()}")
    if options.jitter_ps is not None and not options.eye:
        raise model.ModelError("--jitter-ps gives the margin, which needs --eye")
    if (options.eye_bits is None) != (options.eye_aggressor is None):
        raise model.ModelError("--eye-bits and --eye-aggressor go together")
    if options.eye:
        sent, aggressor = options.eye_bits, options.eye_aggressor
        if sent is None:
            sent, aggressor = folder / "lane_bits.txt", folder / "lane_aggressor.txt"
            write_bits(sent, prbs.prbs7(LANE_BITS, seed=LANE_SEED))
            write_bits(aggressor, prbs.prbs(LANE_AGGRESSOR_ORDER, LANE_BITS, seed=LANE_AGGRESSOR_SEED))
        for path in (sent, aggressor):
            if not path.is_file():
                raise model.ModelError(f"no bit file {path}")
        plusargs += [f"+wave={folder / 'wave.txt'}", f"+wave_bits={sent.resolve()}",
                     f"+wave_aggressor={aggressor.resolve()}", "+wave_no_noise"]
    output = model.run(options.binary, plusargs, options.timeout)
    (folder / "model.log").write_text(output)
    print(output, end="")
    found = model.figures(output)
    missing = [name for name in REQUIRED if name not in found]
    if options.prbs31_bits > 0:
        missing += [name for name in ("errors", "bits") if name not in found]
    if missing:
        raise model.ModelError("the run printed no " + ", ".join(missing))

    if options.eye:
        wave = model.read_wave(folder / "wave.txt")
        worst = {}
        for dfe in (True, False):
            label = "" if dfe else "_nodfe"
            eyes = {side: model.wave_eye(wave, side, dfe=dfe) for side in (0, 1)}
            for side, name in ((0, "e"), (1, "o")):
                print(f"model_eye_mv{label}_{name} = {eyes[side].height * 1e3:.1f}")
                print(f"model_eye_ui{label}_{name} = {eyes[side].width:.3f}")
            worst[dfe] = (min(e.height for e in eyes.values()), min(e.width for e in eyes.values()))
            print(f"model_eye_mv{label} = {worst[dfe][0] * 1e3:.1f}")
            print(f"model_eye_ui{label} = {worst[dfe][1]:.3f}")

        # horizontal margin at 1e-12, an estimate for the noise and jitter it states
        if options.jitter_ps is not None:
            margins = {side: model.margin(wave, side, options.jitter_ps) for side in (0, 1)}
            for side, name in ((0, "e"), (1, "o")):
                print(f"margin_ui_{name} = {margins[side].width:.3f}")
            print(f"margin_ui = {min(m.width for m in margins.values()):.3f}")
            print(f"margin_noise_mv = {margins[0].noise:.2f}")
            print(f"margin_jitter_ps = {options.jitter_ps:.2f}")
            print(f"margin_ber = {margins[0].ber:.0e}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu_start
    print(f"model_cpu_s = {cpu:.2f}")


if __name__ == "__main__":
    try:
        main()
    except model.ModelError as exc:
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)
