#!/usr/bin/env python3
"""Termination bench: term and term_cal at every code, and the code that the logic's search reaches.

Run by signoff as a command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD
and SIGNOFF_VCC set), or by hand with the same variables.
"""
import os
import re
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from korspec import spice, termcal  # noqa: E402


class BenchError(RuntimeError):
    pass


def settings():
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCC"]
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


def pins(code):
    return " ".join("vdd" if (code >> i) & 1 else "0" for i in range(termcal.BITS))


def term_deck(cfg):
    """One termination a code, each with its own bias and pads, at 1 MHz."""
    lines = ["* termination at every code",
             f".include {cfg['header']}", f".include {cfg['netlist']}",
             "Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}"]
    for c in range(termcal.CODES):
        lines += [f"Ib{c} vcc ib{c} 100u",
                  f"XB{c} ib{c} vbn{c} vtt{c} vcc vdd 0 bias",
                  f"XPP{c} pp{c} vcc 0 rxpad",
                  f"XPN{c} pn{c} vcc 0 rxpad",
                  f"XT{c} pp{c} pn{c} vtt{c} {pins(c)} vcc vdd 0 term",
                  f"It{c} pn{c} pp{c} dc 0 ac 1"]
    # Without 1 G from every node to ground the first iteration is singular at cold
    # (the bias filter's resistor), and at slow the sweep of term_cal stalls.
    lines += [".options rshunt=1e9", ".control", "ac lin 1 1meg 1meg"]
    for c in range(termcal.CODES):
        lines += [f"let ohm_{c} = mag(v(pp{c})-v(pn{c}))", f"print ohm_{c}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def cal_deck(cfg):
    """term_cal swept through the codes by one dc sweep. The code pins stand for the
    logic's outputs; each is exactly 0 or vdd at every step of the sweep."""
    lines = ["* termination calibration replica at every code",
             f".include {cfg['header']}", f".include {cfg['netlist']}",
             "Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}", "Vcode code 0 0"]
    for k in range(termcal.BITS):
        lines.append(f"Bc{k} c{k} 0 v = {{vdd}}*(floor(v(code)/{2 ** k}+0.01)"
                     f"-2*floor(v(code)/{2 ** (k + 1)}+0.01))")
    code_pins = " ".join(f"c{k}" for k in range(termcal.BITS))
    lines += ["Iref vcc iref 100u",
              f"XC {code_pins} iref cmp vcc vdd 0 term_cal",
              ".options rshunt=1e9", ".control", f"dc Vcode 0 {termcal.CODES - 1} 1"]
    for c in range(termcal.CODES):
        lines += [f"let cmp_{c} = v(cmp)[{c}]",
                  f"let margin_{c} = v(xc.ref)[{c}]-v(xc.rep)[{c}]",
                  f"let sweep_{c} = v(code)[{c}]",
                  f"print cmp_{c} margin_{c} sweep_{c}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def by_code(found, name):
    values = {}
    for key, value in found.items():
        m = re.fullmatch(name + r"_(\d+)", key)
        if m:
            values[int(m.group(1))] = value
    if sorted(values) != list(range(termcal.CODES)):
        raise BenchError(f"read {name} at {len(values)} of {termcal.CODES} codes")
    return values


def main():
    started = time.process_time()
    cfg = settings()
    found = spice.figures(spice.run(term_deck(cfg), cfg["folder"], "term.sp", timeout=300))
    found.update(spice.figures(spice.run(cal_deck(cfg), cfg["folder"], "term_cal.sp",
                                         timeout=300)))
    sweep = by_code(found, "sweep")
    if any(abs(sweep[c] - c) > 1e-6 for c in sweep):
        raise BenchError("the code sweep did not step through 0 to 31")
    ohms = by_code(found, "ohm")
    margin = by_code(found, "margin")
    cmp = termcal.logic_levels(by_code(found, "cmp"), cfg["vdd"])
    code, failed = termcal.search(cmp)

    print("code, differential resistance, comparator, replica margin (ref - rep):")
    for c in range(termcal.CODES):
        print(f"  code {c:2d}: {ohms[c]:7.2f} ohm, cmp {cmp[c]}, {margin[c] * 1e3:+7.2f} mV")
    print(f"cmp_steps = {len(termcal.steps(cmp))}")
    print(f"term_code = {code}")
    print(f"rdiff_ohm = {ohms[code]:.3f}")
    print(f"raw_ohm = {ohms[termcal.MIDDLE]:.3f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + time.process_time() - started
    print(f"cpu_s = {cpu:.1f}")
    if failed:
        raise BenchError(f"calibration failed: the search ended at code {code} with the "
                         f"comparator asking to go further")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, termcal.CalibrationError, spice.SpiceError) as exc:
        print(f"term: {exc}", file=sys.stderr)
        sys.exit(1)
