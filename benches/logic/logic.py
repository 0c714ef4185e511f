#!/usr/bin/env python3
"""Logic bench: rx_ctrl closed around the real-number model, one Verilator run a case.

Prints failures (failed checks over every case), cal_failures_reported (cases whose
calibration cannot succeed and whose failure the logic reported) and tap_sign_errors
(adapted taps whose sign differs from the case's pulse post-cursor).
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from korspec import logic_cases as expect  # noqa: E402

TB = ROOT / "benches" / "logic" / "logic_tb.sv"
MODEL = ROOT / "model" / "rx_model.sv"
CASES = ROOT / "tests" / "cases"
RUN_SECONDS = 300

# case: plusargs beyond the parameter file, failure bits it must and may show,
# whether training ran to the end, and the loop whose calibration cannot succeed
CASE_LIST = {
    "nominal": dict(),
    "offsets_swapped": dict(),
    "offset_beyond": dict(must=["offset_en"], may=["align"], trained=False, cal_failure="offset_en"),
    "term_beyond": dict(must=["term"], cal_failure="term"),
    "error_full_scale": dict(near_full_scale=True),
    "negative_tail": dict(),
    "code_write": dict(plusargs=["+write_at_us=60"]),
    # PRBS31 from the start: alignment finds the pattern as well as the rotation
    "prbs31": dict(victim="prbs31"),
    "tap_beyond": dict(must=["clamp_tap2"], clamped=[2]),
    "slow_settle": dict(),
}


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def build(folder):
    for tool in ("verilator", "make", "c++"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")
    if not MODEL.is_file():
        fail(f"the model is missing: {MODEL.relative_to(ROOT)}")
    sources = sorted((ROOT / "rtl").glob("rx_*.sv"))
    if not sources:
        fail("no rtl/rx_*.sv")
    command = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "--assert",
               "-Wno-fatal", "-Wno-lint", "-Wno-style", "--timescale", "1ps/1fs", "-j", "1",
               "--top-module", "logic_tb", "-Mdir", str(folder / "obj"), "-o", "logic_tb",
               *map(str, sources), str(MODEL), str(TB)]
    log = folder / "build.log"
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    if result.returncode != 0:
        print(log.read_text()[-4000:], file=sys.stderr)
        fail("the Verilator build failed")
    return folder / "obj" / "logic_tb"


def run(binary, folder, name, case):
    params = CASES / f"logic_{name}.txt"
    if not params.is_file():
        fail(f"missing parameter file {params.relative_to(ROOT)}")
    command = [str(binary), f"+case={name}", f"+params={params}",
               f"+victim={case.get('victim', 'prbs7')}", *case.get("plusargs", [])]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_SECONDS, cwd=folder)
    except subprocess.TimeoutExpired:
        fail(f"case {name} took more than {RUN_SECONDS} s")
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print((result.stdout + result.stderr)[-3000:], file=sys.stderr)
        fail(f"case {name} stopped with exit code {result.returncode}")
    return expect.parse_log(result.stdout, name), expect.read_parameters(params)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = build(folder)

    failures = 0
    reported = 0
    sign_errors = 0
    for name, case in CASE_LIST.items():
        try:
            log, params = run(binary, folder, name, case)
            results = expect.judge(log, params, case)
        except expect.BenchError as error:
            fail(f"case {name}: {error}")
        for item in results.lines:
            print(f"logic: {name}: {item}")
        failures += results.failures
        reported += results.reported
        sign_errors += results.sign_errors

    print(f"failures = {failures}")
    print(f"cal_failures_reported = {reported}")
    print(f"tap_sign_errors = {sign_errors}")


if __name__ == "__main__":
    main()
