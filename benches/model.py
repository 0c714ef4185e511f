#!/usr/bin/env python3
"""Model bench: block parameters on transistors at the corner, then the logic on the
real-number model. With --lane it goes on to the transistor lane on the logic's codes."""
import argparse
import contextlib
import importlib.util
import io
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from korspec import bits as bitcheck  # noqa: E402
from korspec import model, params, prbs, spice  # noqa: E402
import lane  # noqa: E402

PHASES = 16
# random jitter of the sampling clock, rms, assumed for the margin at 1e-12 (not measured)
JITTER_PS = 0.5
PRBS31_BITS = 1_000_000
# The lines can start in any rotation (the reset's release and the path latency place
# the word boundary); the phase sweep and the long run use this one, and the model
# bench trains at all eight.
ROTATION = 1
VERILATOR_FLAGS = ["--binary", "--timing", "--timescale", "1ps/1fs", "--no-sched-zero-delay",
                   "--assert", "-Wall", "-Wno-DECLFILENAME", "-Wno-UNUSEDSIGNAL",
                   "-Wno-UNUSEDPARAM", "-Wno-WIDTHEXPAND", "-Wno-SYNCASYNCNET", "-j", "2"]
CODES = ("term_code", "thr_ep", "thr_en", "thr_op", "thr_on", "thr_x", "tap2", "tap3", "tap4")


class BenchError(RuntimeError):
    pass


def cpu_now():
    return time.process_time() + params.resource.getrusage(
        params.resource.RUSAGE_CHILDREN).ru_utime


def build(folder, defines=()):
    """rx_ctrl from rtl/ on the model, compiled into the run folder; DEFINES are extra
    Verilator options, such as a top-level parameter."""
    folder.mkdir(parents=True, exist_ok=True)
    sources = [ROOT / "model/rx_model.sv", ROOT / "model/tb_model.sv"]
    sources += sorted((ROOT / "rtl").glob("rx_*.sv"))
    if not (ROOT / "rtl/rx_ctrl.sv").is_file():
        raise BenchError("no rtl/rx_ctrl.sv")
    command = (["verilator"] + VERILATOR_FLAGS + list(defines)
               + ["--top-module", "tb_model", "-Mdir", str(folder / "obj"), "-o", "tb_model"]
               + [str(s) for s in sources])
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=900)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise BenchError(f"verilator did not run: {exc}") from exc
    (folder / "verilator.log").write_text(done.stdout + done.stderr)
    binary = folder / "obj/tb_model"
    if done.returncode != 0 or not binary.is_file():
        raise BenchError("verilator failed, see " + str(folder / "verilator.log"))
    return binary


def peak_instant(table):
    """Sixteenths of a UI from the transmitter's bit to the largest sample of a pulse
    table."""
    lag = max(table, key=lambda k: max(table[k]))
    return PHASES * lag + int(np.argmax(table[lag]))


def recentred(table, shift):
    """TABLE with its instants counted from SHIFT sixteenths after the transmitter's
    bit: row k, phase j holds the sample at 16 k + j + SHIFT sixteenths."""
    moved = {}
    low = (PHASES * min(table) - shift) // PHASES
    high = (PHASES * (max(table) + 1) - shift) // PHASES
    for k in range(low, high + 1):
        row = []
        for j in range(PHASES):
            lag, phase = divmod(PHASES * k + j + shift, PHASES)
            row.append(table[lag][phase] if lag in table else 0.0)
        if any(row):
            moved[k] = row
    return moved


def model_parameters(measured, shift, phase, rotation=ROTATION):
    """The measured pulses count their instants from the transmitter's bit; the model
    decides symbol n from lag 0 at a phase of 0 to 15. Every table is recentred on
    SHIFT sixteenths (the main cursor's peak less half a UI), which the bench keeps as
    part of the path's delay."""
    chosen = dict(measured)
    for key in ("pulse_even", "pulse_odd", "crosstalk_even", "crosstalk_odd"):
        chosen[key] = recentred(measured[key], shift)
        if min(chosen[key]) < -8 or max(chosen[key]) > 23:
            raise BenchError(f"{key} spans lags {min(chosen[key])} to {max(chosen[key])} "
                             "after the shift, outside the model's -8 to 23")
    chosen["phase"] = phase
    chosen["tap_edge"] = phase + PHASES
    chosen["rotation"] = rotation
    # the model counts from the word's first symbol, ROTATION symbols before line 0's
    if "latency" not in measured:
        raise BenchError("no path latency measured")
    chosen["latency"] = measured["latency"] + rotation * params.UI
    return chosen


def term_comparator(cfg, folder, measured, missing):
    """term_cal's comparator on transistors; the bench fails without it (design review
    P2)."""
    if "term_cmp" not in measured:
        raise BenchError(f"no term_cal comparator: {missing.get('term_cmp', 'not measured')}")
    print("term_cmp_source: term_cal on transistors")
    return measured, missing


def write_parameters(path, corner, measured, missing):
    text = params.parameter_text(corner, measured, missing)
    text, count = re.subn(r"^rotation = \d+$", f"rotation = {measured.get('rotation', 0)}",
                          text, flags=re.M)
    if count != 1:
        raise BenchError("the parameter file has no rotation line")
    path.parent.mkdir(parents=True, exist_ok=True)
    if missing:
        raise BenchError("parameter file incomplete: " + "; ".join(missing.values()))
    path.write_text(text)
    return path


def runner():
    """model/run.py as a module."""
    spec = importlib.util.spec_from_file_location("model_run", ROOT / "model/run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


RUNNER = runner()


def run_model(binary, parameter_file, folder, bits=0, eye_bits=None, jitter=None):
    """model/run.py in its own folder, in this process; its figures, not printed here."""
    command = [str(parameter_file), str(folder), "--binary", str(binary),
               "--prbs31-bits", str(bits), "--eye"]
    if eye_bits:
        command += ["--eye-bits", str(eye_bits[0]), "--eye-aggressor", str(eye_bits[1])]
    if jitter is not None:
        command += ["--jitter-ps", f"{jitter}"]
    out, failure = io.StringIO(), None
    try:
        with contextlib.redirect_stdout(out):
            RUNNER.main(command)
    except model.ModelError as exc:
        failure = str(exc)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.out").write_text(out.getvalue() + (f"model: {failure}\n" if failure else ""))
    if failure is not None:
        raise BenchError(f"model run in {folder} failed: "
                         + (failure.strip().splitlines() or ["no message"])[-1])
    return model.figures(out.getvalue())


def trained(figures):
    """The logic froze its codes with no failure bit set."""
    return int(figures["train_failures"]) == 0


def pick_phase(binary, measured, shift, corner, folder, eye_bits):
    """Train the logic at every phase of the table and keep the phase whose model eye
    (DFE on, worse summer) is highest; a phase whose training fails is out. When the
    logic fails at every phase, the pulse's peak is taken, so that the long run counts
    the errors on the codes the logic left."""
    found, ran = {}, 0
    folder.mkdir(parents=True, exist_ok=True)
    for phase in range(PHASES):
        path = write_parameters(folder / f"phase{phase}.txt", corner,
                                model_parameters(measured, shift, phase), {})
        try:
            figures = run_model(binary, path, folder / f"phase{phase}", eye_bits=eye_bits)
        except BenchError as exc:
            print(f"phase {phase}: {exc}".splitlines()[0])
            continue
        ran += 1
        print(f"phase {phase:2d}: eye {figures['model_eye_mv']:6.1f} mV "
              f"{figures['model_eye_ui']:.3f} UI, DFE off {figures['model_eye_mv_nodfe']:6.1f} mV, "
              f"train {figures['train_us']:.1f} us, "
              f"{int(figures['train_failures'])} failure bits")
        if trained(figures):
            found[phase] = figures
    print(f"phases_trained = {len(found)}")
    if not ran:
        raise BenchError("the model ran at no phase")
    if not found:
        print(f"the logic trained at no phase; the pulse's peak, phase {PHASES // 2}, is taken")
        return PHASES // 2
    return best_phase(found)


def best_phase(found):
    """Phase of the highest eye, the wider on a tie; FOUND maps phase to figures."""
    if not found:
        raise BenchError("the logic trained at no phase")
    best = max(found, key=lambda p: (found[p]["model_eye_mv"], found[p]["model_eye_ui"]))
    if found[best]["model_eye_mv"] <= 0:
        raise BenchError("the model's eye is closed at every phase")
    return best


def rotations(binary, measured, shift, phase, corner, folder):
    """Training at every rotation of the lines; the time per rotation, None where the
    logic failed."""
    times = {}
    for rotation in range(8):
        path = write_parameters(folder / f"rotation{rotation}.txt", corner,
                                model_parameters(measured, shift, phase, rotation), {})
        try:
            found = run_model(binary, path, folder / f"rotation{rotation}")
        except BenchError as exc:
            out = (folder / f"rotation{rotation}" / "run.out").read_text()
            failures = re.search(r"status_failures = (\S+)", out)
            print(f"rotation {rotation}: training failed, status_failures "
                  f"{failures.group(1) if failures else 'not printed'} ({str(exc).splitlines()[0]})")
            times[rotation] = None
            continue
        if not trained(found):
            print(f"rotation {rotation}: the logic reported "
                  f"{int(found['train_failures'])} failure bits at freeze")
            times[rotation] = None
            continue
        times[rotation] = found["train_us"]
        print(f"rotation {rotation}: train {found['train_us']:.2f} us, "
              f"rotation found {int(found.get('rotation_found', -1))}")
    print(f"rotations_failed = {sum(t is None for t in times.values())}")
    return times


def model_part(cfg, clock, eye_bits=None, prefix="", every_rotation=True):
    """Parameters, the phase, training, PRBS31, eyes and the margin. Returns the
    codes, the phase and the model's eye."""
    folder = cfg["folder"]
    measured, missing = params.measure(cfg, clock)
    measured, missing = term_comparator(cfg, folder, measured, missing)
    # the model would take a missing error_shift as 0
    if missing:
        raise BenchError("parameters incomplete: " + "; ".join(missing.values()))
    shift = peak_instant(measured["pulse_even"]) - PHASES // 2
    print(f"main_cursor_sixteenths = {shift + PHASES // 2}")
    clock.lap("parameters")
    print(f"cpu_s_parameter_part = {sum(clock.parts.values()):.1f}")

    binary = build(folder / "verilator")
    clock.lap("build")

    eye_seeds = (RUNNER.LANE_SEED, RUNNER.LANE_AGGRESSOR_ORDER, RUNNER.LANE_AGGRESSOR_SEED)
    if eye_bits:
        eye_seeds = (lane.PRBS_SEED, lane.AGGRESSOR_ORDER, lane.AGGRESSOR_SEED)
    print("eye bits: victim PRBS7 from 0x{:02X}, aggressor PRBS{} from 0x{:03X}, the lane's"
          .format(*eye_seeds))
    phase = pick_phase(binary, measured, shift, cfg["corner"], folder / "phases", eye_bits)
    clock.lap("phase_sweep")
    print(f"sampling_phase = {phase}")
    print(f"sampling_instant_ps = {(shift + phase) / PHASES * params.UI * 1e12:.2f} "
          "(from the transmitter's bit)")

    parameter_file = write_parameters(folder / "model_params.txt", cfg["corner"],
                                      model_parameters(measured, shift, phase), {})
    print(f"parameter file: {parameter_file} (rotation {ROTATION})")
    found = run_model(binary, parameter_file, folder / "model", bits=PRBS31_BITS,
                      eye_bits=eye_bits, jitter=JITTER_PS)
    clock.lap("model_run")
    times = {ROTATION: found["train_us"] if trained(found) else None}
    if every_rotation:
        times = rotations(binary, measured, shift, phase, cfg["corner"], folder / "rotations")
        times["long run"] = found["train_us"] if trained(found) else None
        clock.lap("rotations")
    codes = {name: int(found[name]) for name in CODES}
    print("codes found by the logic on the model: "
          + ", ".join(f"{name} {value}" for name, value in codes.items()))
    # a failure of the logic, not of the bench: the other figures stand
    failed = [str(key) for key, value in times.items() if value is None]
    print(f"{prefix}trainings = {len(times)}")
    print(f"{prefix}trainings_failed = {len(failed)}")
    if failed:
        print(f"the logic failed to train at {', '.join(failed)}, so no {prefix}train_us")
    else:
        print(f"{prefix}train_us = {max(times.values()):.2f}")
    train_us = None if failed else max(times.values())
    print(f"{prefix}errors = {int(found['errors'])}")
    print(f"{prefix}bits = {int(found['bits'])}")
    for name in ("model_eye_mv", "model_eye_ui", "model_eye_mv_nodfe", "model_eye_ui_nodfe",
                 "model_eye_mv_e", "model_eye_mv_o"):
        print(f"{name} = {found[name]:.3f}")
    print(f"{prefix}margin_ui = {found['margin_ui']:.3f}")
    print(f"margin_noise_mv = {found['margin_noise_mv']:.3f} (rms, the front end's .noise)")
    print(f"margin_jitter_ps = {JITTER_PS:.2f} (rms, assumed)")
    print("the error count and the margin are model estimates for that noise and jitter")
    return dict(codes=codes, phase=phase, shift=shift, train_us=train_us, eye_mv=found["model_eye_mv"],
                eye_ui=found["model_eye_ui"], measured=measured)


def word_latency(launches, ck250, lines, victim, first_used, last, instant):
    """Decision instant of line 0's earliest symbol in the lane's first compared 250 MHz
    word to the rising ck250 at which the tree puts that word out, and that symbol.

    LAUNCHES are line 0's launch edges, LINES the eight HBT lines sampled a quarter of a
    line bit after the launches from FIRST_USED on, and INSTANT the decision instant of
    symbol n less n UI after the lane's first transmitter edge. The lines place each
    launch's eight symbols among the sent bits; the reset fixes which launches a word
    holds (lane.branch_schedule)."""
    hbt = bitcheck.compare(victim, lines, stride=8, order=lane.LINE_ORDER,
                           window=lane.ALIGN_WINDOW)
    if not hbt.aligned:
        raise BenchError(f"the HBT lines do not align ({hbt.best_errors} errors in {hbt.bits})")
    earliest, reads = lane.branch_schedule(launches, ck250, lane.RESET_AT, first_used, last)
    if earliest < 0:
        raise BenchError("no 250 MHz word of the lane holds compared bits only")
    symbol = hbt.start + 8 * (earliest - first_used) + (lane.LINE_ORDER[0] + hbt.rotation) % 8
    edge = reads[0] - lane.WORD_READ
    return edge - (lane.START + symbol * params.UI + instant), symbol


def lane_word_latency(cfg, victim, instant):
    """word_latency on the lane run's waveforms."""
    folder = cfg["folder"] / "lane"
    names = [f"v(xrx.{l}{side})" for l in lane.LINES for side in "pn"]
    names += list(lane.PROBES["ck2"]) + ["v(ck250)"]
    w = spice.read_wrdata(folder / "lane.txt", names)
    t = w["time"]
    tstop = lane.START + victim.size * params.UI
    first = lane.START + lane.SETTLE_BITS * params.UI + instant
    last = tstop - 0.2e-9
    launches = lane.crossings(t, lane.diff(w, *lane.PROBES["ck2"]), rising=True)
    used = np.flatnonzero((launches > first) & (launches + 0.5e-9 < last))
    if used.size < 4:
        raise BenchError(f"only {used.size} launch edges in the lane run")
    lines = [bitcheck.sample(t, w[f"v(xrx.{l}p)"] - w[f"v(xrx.{l}n)"], launches[used] + 0.25e-9)
             for l in lane.LINES]
    ck250 = lane.crossings(t, w["v(ck250)"] - cfg["vdd"] / 2, rising=True)
    return word_latency(launches, ck250, lines, victim, int(used[0]), last, instant)


def lane_part(cfg, clock, bits_folder):
    """The lane of CI: parameters at the corner, the logic trained on the model at the
    phase of its best eye on the lane's own bits, then the transistor lane on the
    logic's codes at that phase, and the model's eye against the lane's."""
    total = lane.SETTLE_BITS + lane.COMPARED_BITS + lane.TAIL_BITS
    victim = prbs.prbs7(total, seed=lane.PRBS_SEED)
    aggressor = prbs.prbs(lane.AGGRESSOR_ORDER, total, seed=lane.AGGRESSOR_SEED)
    bits_folder.mkdir(parents=True, exist_ok=True)
    eye_bits = (bits_folder / "lane_bits.txt", bits_folder / "lane_aggressor.txt")
    for path, pattern in zip(eye_bits, (victim, aggressor)):
        path.write_text(" ".join(str(int(b)) for b in pattern) + "\n")

    # parameters and the phase, as the model bench finds them
    folder = cfg["folder"]
    measured, missing = params.measure(cfg, clock)
    measured, missing = term_comparator(cfg, folder, measured, missing)
    if missing:
        raise BenchError("parameters incomplete: " + "; ".join(missing.values()))
    shift = peak_instant(measured["pulse_even"]) - PHASES // 2
    print(f"main_cursor_sixteenths = {shift + PHASES // 2}")
    clock.lap("parameters")
    binary = build(folder / "verilator")
    clock.lap("build")
    print(f"eye and lane bits: victim PRBS7 from 0x{lane.PRBS_SEED:02X}, aggressor "
          f"PRBS{lane.AGGRESSOR_ORDER} from 0x{lane.AGGRESSOR_SEED:03X}")
    phase = pick_phase(binary, measured, shift, cfg["corner"], folder / "phases", eye_bits)
    print(f"sampling_phase = {phase}")
    clock.lap("phase_sweep")

    # the logic's codes and the model's eye on the lane's bits at that phase
    parameter_file = write_parameters(folder / "model_params.txt", cfg["corner"],
                                      model_parameters(measured, shift, phase), missing)
    found = run_model(binary, parameter_file, folder / "model", eye_bits=eye_bits)
    clock.lap("model_run")
    if not trained(found):
        print(f"the logic reported {int(found['train_failures'])} failure bits at freeze; "
              "the lane runs on the codes it left")
    codes = {name: int(found[name]) for name in CODES}
    print("codes found by the logic on the model: "
          + ", ".join(f"{name} {value}" for name, value in codes.items()))
    for name in ("model_eye_mv", "model_eye_ui", "model_eye_mv_nodfe", "model_eye_ui_nodfe",
                 "model_eye_mv_e", "model_eye_mv_o"):
        print(f"{name} = {found[name]:.3f}")
    codes = dict(term=codes["term_code"], boost=params.BOOST, thr_ep=codes["thr_ep"],
                 thr_en=codes["thr_en"], thr_op=codes["thr_op"], thr_on=codes["thr_on"],
                 thr_x=codes["thr_x"], thr_d=lane.PARK_CODE, tap2=codes["tap2"],
                 tap3=codes["tap3"], tap4=codes["tap4"])

    # the transistor lane on those codes, sampling where the model did
    instant = (shift + phase) / PHASES * params.UI
    eye = lane.run(cfg, codes, instant, measured["aggressor_delay"], measured["noise"],
                   measured["threshold"])
    clock.lap("lane")
    latency, symbol = lane_word_latency(cfg, victim, instant)
    print(f"lane_path_latency_ps = {latency * 1e12:.1f} (symbol {symbol}, line 0's earliest "
          "in the first compared word, to its rising ck250)")
    for name, value, reference in (("mv", found["model_eye_mv"], eye["eye_mv"]),
                                   ("ui", found["model_eye_ui"], eye["eye_ui"])):
        if reference <= 0:
            raise BenchError(f"the lane's eye {name} is {reference}: nothing to compare with")
        print(f"model_eye_{name}_err_pct = {abs(value - reference) / reference * 100:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lane", action="store_true", help="go on to the transistor lane")
    options = parser.parse_args()
    clock = params.Clock()
    cfg = params.settings()
    cfg["folder"].mkdir(parents=True, exist_ok=True)
    print(f"model bench, corner {cfg['corner']}, vcc {cfg['vcc']} V, vdd {cfg['vdd']} V; "
          "parameters from transistors (schematic), figures from the model")
    if options.lane:
        lane_part(cfg, clock, cfg["folder"] / "bits")
    else:
        found = model_part(cfg, clock)
    for name, seconds in clock.parts.items():
        print(f"cpu_s_{name} = {seconds:.1f}")
    print(f"cpu_s = {sum(clock.parts.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, lane.LaneError, model.ModelError, params.ParamsError, spice.SpiceError,
            ValueError,
            subprocess.TimeoutExpired) as exc:
        print(f"model bench: {exc}", file=sys.stderr)
        sys.exit(1)
