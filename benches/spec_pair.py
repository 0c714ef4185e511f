#!/usr/bin/env python3
"""Look-ahead h1 loop bench: slack of the loop, aperture and clock-to-Q of its slicers."""
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from korspec import spice  # noqa: E402
from korspec.prbs import prbs  # noqa: E402

UI = 62.5e-12
EDGE = 20e-12
# Both runs start with uic, because their operating points do not converge at slow,
# cold and fast. Clocks and data wait until the slicers' DAC cascode base filters
# (about 1.4 ns) have settled: an idle wait costs less than a running one.
START = 2.5e-9              # first rising edge of the bench clock, 50 % point
MAIN = 0.100                # main cursor at the summer output
H1 = 0.064                  # first post-cursor, threshold code 32
MARGIN = 2e-12              # the loop's inputs cross this far ahead of the aperture
CLOCK_TOLERANCE = 1.5e-12   # slicer clock of the loop run against the aperture run

# aperture run: 1100 about the +h1 threshold; per phase, each fall after a run of ones
# crosses 1 ps later than the last
APERTURE_SETTLE = 8
# expected clock buffer delay, which only centres the steps on the aperture: 15 ps with
# the drawn pair's clock wiring (16 typ, 19 slow); at 10 ps the sweep ended before the
# aperture at slow
BUFFER_DELAY = 15e-12
APERTURE_LEADS = np.arange(14, -1, -1) * 1e-12

# loop run
SETTLE_BITS = 8             # clocks and latches start
PRBS_BITS = 8               # runs and alternation at nominal timing
SWEEP_STEP = 4e-12
SWEEP_STEPS = 16            # 0 to 60 ps


class BenchError(RuntimeError):
    pass


def settings():
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [n for n in need if not os.environ.get(n)]
    if missing:
        raise BenchError("missing environment: " + ", ".join(missing))
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file() or path.stat().st_size == 0:
            raise BenchError(f"missing or empty input {path}")
    return header, netlist, Path(os.environ["SIGNOFF_DIR"])


# ---- measurement

def records(text, tag, width):
    """Rows of numbers that a deck echoes as 'TAG n1 n2 ...'; a short or garbled row fails."""
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != tag:
            continue
        if len(parts) != width + 1:
            raise BenchError(f"garbled '{tag}' line: {line.strip()}")
        try:
            rows.append([float(p) for p in parts[1:]])
        except ValueError as exc:
            raise BenchError(f"garbled '{tag}' line: {line.strip()}") from exc
    if not rows:
        raise BenchError(f"no '{tag}' lines in the simulation output")
    return np.array(rows)


def aperture(leads, right, cq):
    """Aperture of one slicer from steps of decreasing lead (input crossing ahead of the clock).

    Returns the lead of the last step decided right before the first wrong one, and that
    step's clock-to-Q. The first step must be right and some step must be wrong.
    """
    leads = np.asarray(leads, float)
    right = np.asarray(right, bool)
    if leads.size < 2 or np.any(np.diff(leads) >= 0):
        raise BenchError("aperture steps must have decreasing leads")
    if not right[0]:
        raise BenchError(f"the earliest input crossing ({leads[0] * 1e12:.1f} ps ahead) "
                         "was decided wrong: the aperture is not in the sweep")
    if right.all():
        raise BenchError("every input crossing was decided right: the aperture is not in the sweep")
    last = int(np.argmin(right)) - 1
    return float(leads[last]), float(np.asarray(cq, float)[last])


def slack(shifts, right, step):
    """Loop slack from steps of increasing capture shift: the first failing shift less one step.

    A failure at the first step gives a negative slack; no failure at all is an error.
    """
    shifts = np.asarray(shifts, float)
    right = np.asarray(right, bool)
    if shifts.size < 2 or np.any(np.diff(shifts) <= 0):
        raise BenchError("sweep steps must have increasing shifts")
    if right.all():
        raise BenchError(f"no captured bit failed up to {shifts[-1] * 1e12:.1f} ps: "
                         "the loop slack is not in the sweep")
    return float(shifts[int(np.argmin(right))] - step)


# ---- sources

def pwl_text(points, side, scale=0.5):
    # a B source's pwl(time, ...) sets no breakpoints, so its corners cost no extra steps
    return "v=pwl(time, " + ", ".join(f"{t * 1e12:.3f}p, {side * v * scale:+.4f}" for t, v in points) + ")"


def clock_points(start, shifts, stop):
    """Bench clock, +1 high and -1 low, each cycle moved earlier by its shift."""
    points = [(0.0, -1)]
    for k, shift in enumerate(shifts):
        rise = start + 2 * k * UI - shift
        fall = rise + UI
        if fall + EDGE / 2 >= stop:
            break
        points += [(rise - EDGE / 2, -1), (rise + EDGE / 2, 1), (fall - EDGE / 2, 1), (fall + EDGE / 2, -1)]
    points.append((stop, -1))
    return points


def clock_pwl(points, side):
    # 0.8 V between the levels per side at the source, half of it at the clkbuf pins
    return "v=pwl(time, " + ", ".join(
        f"{t * 1e12:.3f}p, {{-0.2*vcc{'+' if side * v > 0 else '-'}0.4}}" for t, v in points) + ")"


def ramps(crossings, levels, start_level, stop):
    """Levels that change with EDGE ramps centred on the given crossing times."""
    points = [(0.0, start_level)]
    previous = start_level
    for time, level in zip(crossings, levels):
        if level != previous:
            points += [(time - EDGE / 2, previous), (time + EDGE / 2, level)]
            previous = level
    points.append((stop, previous))
    return points


def edge_time(start, n, delay):
    """Slicer clock crossing of UI n: bench edge plus the buffer's delay (rise for even n)."""
    return start + n * UI + delay[n % 2]


# ---- aperture run

def sources(ckp, ckn):
    """Supplies, the bias line and CK8 into the slicer clock's buffer, for every loop deck."""
    return SOURCES.format(ckp=ckp, ckn=ckn)


SOURCES = """\
.options method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 maxord=2

* supplies ramp from zero, the run starts with uic
Vcc vcc 0 pwl(0 0 0.5n {{vcc}})
Vdd vdd 0 pwl(0 0 0.5n {{vdd}})

* bias line: 148 copies of the bias cell's reference diode (2.7 um fingers, 100 uA
* each), so the line has the cell's current density and settles within the ramp
Iref vcc vbn pwl(0 0 0.5n 14.8m)
XMB vbn vbn 0 0 sg13_lv_nmos w=399.6u l=0.5u ng=148

* CK8: 20 ps edges, 50 ohm per side, DC-coupled at the clkbuf's own common mode
Bckp ck0p vcc {ckp}
Bckn ck0n vcc {ckn}
Rckp ck0p ck8p 50
Rckn ck0n ck8n 50
XCKA ck8p ck8n cksp cksn vbn vcc 0 clkbuf
"""


def aperture_bits():
    """Sent bits of the aperture run and its measured steps as (n, phase, lead index).

    The loop's critical bits are changes after a run, and a slicer selected by its
    previous bit only ever sees its threshold crossed from a run on one side: the +h1
    slicer falling after ones, the -h1 slicer rising after zeros, its mirror image.
    The steps are therefore the falls of 1100 about +h1; its rises, from a run on the
    other side, come at the first lead and are not timed. 1100 puts every change on
    bits of one parity, so each phase has a sweep of its own: phase O's first, then one
    bit more of the run and phase E's, each after settling bits at the first lead.
    """
    group = 4 * APERTURE_LEADS.size
    bits, steps = [], []
    for phase, offset in ((0, 0), (1, 1)):
        first = len(bits)
        if offset:
            bits.append(bits[-1])
        for n in range(APERTURE_SETTLE - offset + group):
            bits.append(1 if (n // 2) % 2 == 0 else 0)
        for n in range(first + APERTURE_SETTLE, first + APERTURE_SETTLE + group):
            if bits[n - 1] == 1 and bits[n] == 0:
                steps.append((n, phase, (n - first - APERTURE_SETTLE) // 4))
    return bits, steps


def aperture_deck(header, netlist):
    bits, steps = aperture_bits()
    count = len(bits)
    stop = START + (count + 2) * UI
    nominal = (BUFFER_DELAY, BUFFER_DELAY)
    lead = {n: APERTURE_LEADS[k] for n, _, k in steps}
    crossings = [edge_time(START, n, nominal) - lead.get(n, APERTURE_LEADS[0]) for n in range(count)]
    levels = [H1 + (MAIN if b else -MAIN) for b in bits]
    wave = ramps(crossings, levels, levels[0], stop)
    cycles = int(np.ceil(stop / (2 * UI))) + 1
    clock = clock_points(START, np.zeros(cycles), stop)

    def vector(values, fmt):
        return " ".join(fmt.format(v) for v in values)

    return APERTURE.format(header=header, netlist=netlist, level=ROOT / "cells/levels/spec_pair.spice",
                           sources=sources(clock_pwl(clock, 1), clock_pwl(clock, -1)),
                           inp=pwl_text(wave, 1), inn=pwl_text(wave, -1),
                           stop=f"{stop * 1e12:.1f}p", count=len(steps), h1=H1,
                           tedge=vector([(START + n * UI) * 1e12 for n, _, _ in steps], "{:.3f}"),
                           tcross=vector([crossings[n] * 1e12 for n, _, _ in steps], "{:.3f}"),
                           phase=vector([p for _, p, _ in steps], "{}"),
                           sent=vector([bits[n] for n, _, _ in steps], "{}"))


APERTURE = """\
* spec_pair slicers: aperture and clock-to-Q at the +h1 threshold
.include {header}
.include {netlist}
.include {level}
{sources}
* summer outputs: 1100 about +h1, each fall of a phase crossing 1 ps later than the last
Vsum sum vcc dc -0.3
Bsp sump sum {inp}
Bsn sumn sum {inn}
Rsep sump sep 160
Rsen sumn sen 160
Rsop sump sop 160
Rson sumn son 160
* wire est
Csep sep 0 10f
Csen sen 0 10f
Csop sop 0 10f
Cson son 0 10f

* one pair per phase as in the loop, the select held on the +h1 slicer, so that
* each slicer drives its mux
Vlow low vcc dc -0.3
XSEL vcc low selp seln vbn vcc 0 emfol
XE sep sen cksp cksn selp seln 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 vdd 0 0 vdd rep ren fep fen vbn vcc vdd 0 spec_pair
XO sop son cksn cksp selp seln 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 vdd 0 0 vdd rop ron fop fon vbn vcc vdd 0 spec_pair

* the loop run's other loads on the slicer clock: its copy of phase E's pair (the error
* slicer's latch in the slice) and the error retime, inputs at L1 levels
XL1 vcc low vcc low cksp cksn selp seln l1p l1n vbn vcc 0 latch_pair
XL2 vcc low cksn cksp l2p l2n vbn vcc 0 cml_latch itail=0.6m

.control
tran 1p {stop} 0 2p uic
compose tedge values {tedge}
compose tcross values {tcross}
compose phases values {phase}
compose sents values {sent}
let ck = v(cksp)-v(cksn)
let xin_e = v(sep)-v(sen)-{h1}
let xin_o = v(sop)-v(son)-{h1}
let qe = v(xe.xlp.qap)-v(xe.xlp.qan)
let qo = v(xo.xlp.qap)-v(xo.xlp.qan)
let k = 0
while k < {count}
  let tn = tedge[$&k]*1e-12
  let ta = tn - 30e-12
  let tb = tn + 30e-12
  meas tran te when ck=0 cross=1 from=$&ta to=$&tb
  let ts0 = te - 45e-12
  let ts1 = te + 45e-12
  let tr = te + 40e-12
  let phase = phases[$&k]
  let sent = sents[$&k]
  if phase = 0
    meas tran tin when xin_o=0 cross=LAST from=$&ts0 to=$&ts1
    meas tran qv find qo at=$&tr
    let q = qo
  else
    meas tran tin when xin_e=0 cross=LAST from=$&ts0 to=$&ts1
    meas tran qv find qe at=$&tr
    let q = qe
  end
  let dec = 0
  if qv > 0
    let dec = 1
  end
  let tout = te + 1
  if dec = sent
    meas tran tout when q=0 cross=LAST from=$&ts0 to=$&tr
  end
  let source_ps = (te - tcross[$&k]*1e-12)*1e12
  let pin_ps = (te - tin)*1e12
  let delay_ps = (te - tn)*1e12
  let cq_ps = (tout - te)*1e12
  echo aperture_step $&phase $&source_ps $&pin_ps $&dec $&sent $&cq_ps $&delay_ps
  let k = k + 1
end
.endc
.end
"""


def read_aperture(text):
    """Per phase (0 = O, rising clock; 1 = E, falling): source lead and pin lead at the
    aperture, clock-to-Q there, and the clock buffer's delay."""
    rows = records(text, "aperture_step", 7)
    if np.any(rows[:, 4] != 0):
        raise BenchError("an aperture step was not a fall")
    result = {}
    for phase in (0, 1):
        mine = rows[rows[:, 0] == phase]
        if mine.shape[0] != APERTURE_LEADS.size:
            raise BenchError(f"phase {phase}: {mine.shape[0]} aperture steps, expected "
                             f"{APERTURE_LEADS.size}")
        right = mine[:, 3] == mine[:, 4]
        source, cq = aperture(mine[:, 1] * 1e-12, right, mine[:, 5] * 1e-12)
        pin, _ = aperture(mine[:, 2] * 1e-12, right, mine[:, 5] * 1e-12)
        result[phase] = dict(source=source, pin=pin, cq=cq,
                             delay=float(np.median(mine[:, 6])) * 1e-12)
    return result


# ---- loop run

def loop_bits():
    """Sent bits: settling and PRBS7 at nominal timing, then 1100 for the sweep.

    Bit n is sampled on the rising edge (phase O) for even n, on the falling edge
    (phase E) for odd n. Returns the bits and the index of the first sweep bit.
    """
    head = list(prbs(7, SETTLE_BITS + PRBS_BITS, seed=0x5A))
    if len(head) % 2 == 0:
        head.append(0)
    # 1100 from an E bit on: every E bit is a transition after a run, and its select
    # changes with it, so a late select or a late capture is an error
    return head + ([1, 1, 0, 0] * SWEEP_STEPS)[:2 * SWEEP_STEPS + 2], len(head)


def loop_deck(header, netlist, apertures):
    bits, sweep_start = loop_bits()
    count = len(bits)
    delay = (apertures[0]["delay"], apertures[1]["delay"])
    lead = (apertures[0]["source"] + MARGIN, apertures[1]["source"] + MARGIN)
    times = np.array([edge_time(START, n, delay) for n in range(count)])
    stop = times[-1] + 2 * UI

    # summer output: main cursor plus h1, every change crossing its selected
    # threshold LEAD ahead of the slicer clock
    symbols = 2 * np.array(bits) - 1
    levels = MAIN * symbols + H1 * np.concatenate(([symbols[0]], symbols[:-1]))
    wave = ramps([times[n] - lead[n % 2] for n in range(count)], levels, levels[0], stop)

    # the copy's retime clock: nominal through the PRBS bits, then one step earlier per E bit
    sweep = [n for n in range(sweep_start, count) if n % 2 == 1][:SWEEP_STEPS]
    if len(sweep) != SWEEP_STEPS:
        raise BenchError("the sweep pattern is shorter than the sweep")
    cycles = int(np.ceil(stop / (2 * UI))) + 1
    shifts = np.zeros(cycles)
    for step, n in enumerate(sweep):
        shifts[(n + 1) // 2:] = step * SWEEP_STEP
    nominal = clock_points(START, np.zeros(cycles), stop)
    moved = clock_points(START, shifts, stop)

    compared = range(SETTLE_BITS, count - 1)
    kind = []
    for n in compared:
        kind.append(1 if n in sweep else (2 if n < sweep_start and n % 2 == 1 else 0))
    critical = [1 if (n >= 3 and bits[n - 3] != bits[n - 1] == bits[n - 2] != bits[n]) else 0
                for n in compared]

    def vector(values, fmt="{}"):
        return " ".join(fmt.format(v) for v in values)

    return LOOP.format(
        header=header, netlist=netlist, level=ROOT / "cells/levels/spec_pair.spice",
        sources=sources(clock_pwl(nominal, 1), clock_pwl(nominal, -1)),
        crp=clock_pwl(moved, 1), crn=clock_pwl(moved, -1),
        inp=pwl_text(wave, 1), inn=pwl_text(wave, -1), stop=f"{stop * 1e12:.1f}p",
        tbit=vector([times[n] * 1e12 for n in compared], "{:.3f}"),
        dbit=vector([bits[n] for n in compared]), dprev=vector([bits[n - 1] for n in compared]),
        kind=vector(kind), critical=vector(critical),
        shift=vector([(sweep.index(n) * SWEEP_STEP * 1e12 if n in sweep else 0) for n in compared],
                     "{:.1f}"),
        count=len(compared), h1=H1, start=f"{START * 1e12:.1f}p",
        startq=f"{(START + UI) * 1e12:.1f}p")


LOOP = """\
* spec_pair loop: the look-ahead h1 loop at 16 Gb/s, judged by its slack
.include {header}
.include {netlist}
.include {level}
{sources}
* tap delay clock
XCKB ck8p ck8n ckbp ckbn vbn vcc 0 clkbuf rterm=5k

* the same clock with each cycle moved earlier by the sweep's shift, for the
* copy's retime latch; its buffer carries nine latch loads, as XCKA does
Bcrp cr0p vcc {crp}
Bcrn cr0n vcc {crn}
Rcrp cr0p ck8rp 50
Rcrn cr0n ck8rn 50
XCKR ck8rp ck8rn ckrp ckrn vbn vcc 0 clkbuf

* summer outputs: main cursor and h1
Vsum sum vcc dc -0.3
Bsp sump sum {inp}
Bsn sumn sum {inn}
Rsep sump sep 160
Rsen sumn sen 160
Rsop sump sop 160
Rson sumn son 160
Rscp sump scp 160
Rscn sumn scn 160
* wire est
Csep sep 0 10f
Csen sen 0 10f
Csop sop 0 10f
Cson son 0 10f
Cscp scp 0 10f
Cscn scn 0 10f

* the loop as in the slice: thresholds +-64 mV, code 32, sign 0 (+h1) and 1 (-h1)
XE sep sen cksp cksn d2op d2on 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 vdd 0 0 vdd rep ren d2ep d2en vbn vcc vdd 0 spec_pair
XO sop son cksn cksp d2ep d2en 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 vdd 0 0 vdd rop ron d2op d2on vbn vcc vdd 0 spec_pair

* Phase E again from its cells, with the real retime O output as its select (the
* load of the error path's mux) and its retime latch on the moved clock. The sweep
* moves that latch's closing edge earlier until it captures a wrong bit.
XSCP scp scn cfap cfan 0 0 0 0 0 vdd 0 0 0 vbn vcc vdd 0 slicer_front
XSCN scp scn cfbp cfbn 0 0 0 0 0 vdd 0 0 vdd vbn vcc vdd 0 slicer_front
XLC cfap cfan cfbp cfbn cksp cksn d2op d2on cmp cmn vbn vcc 0 latch_pair
XRC cmp cmn ckrn ckrp rcp rcn vbn vcc 0 cml_latch itail=1.2m
XFC rcp rcn fcp fcn vbn vcc 0 emfol ief=0.5m

* the error path's retime latch, inputs at L1 levels
Vlow low vcc dc -0.3
XL0 vcc low cksn cksp l0p l0n vbn vcc 0 cml_latch itail=0.6m

* retime loads as in the slice: tap delay latches and the demultiplexer's first two latches
XTE1 rep ren ckbp ckbn te1p te1n vbn vcc 0 cml_latch itail=0.6m
XTE2 te1p te1n ckbn ckbp te2p te2n vbn vcc 0 cml_latch itail=0.6m
XTO1 rop ron ckbn ckbp to1p to1n vbn vcc 0 cml_latch itail=0.6m
XTO2 to1p to1n ckbp ckbn to2p to2n vbn vcc 0 cml_latch itail=0.6m
XTC1 rcp rcn ckbp ckbn tc1p tc1n vbn vcc 0 cml_latch itail=0.6m
XDE0 rep ren c4p c4n de0p de0n vbn vcc 0 cml_latch itail=0.4m
XDE1 rep ren c4n c4p de1p de1n vbn vcc 0 cml_latch itail=0.4m
XDO0 rop ron c4qp c4qn do0p do0n vbn vcc 0 cml_latch itail=0.4m
XDO1 rop ron c4qn c4qp do1p do1n vbn vcc 0 cml_latch itail=0.4m
XDC0 rcp rcn c4p c4n dc0p dc0n vbn vcc 0 cml_latch itail=0.4m
XDC1 rcp rcn c4n c4p dc1p dc1n vbn vcc 0 cml_latch itail=0.4m

* summer tap 2 inputs: the tap's straight and crossed pairs at full scale (63
* units and the bleed on the straight pair), collectors at the cascode emitters
* The collectors ramp with vcc: held 1.12 V under a vcc still at zero, their junctions
* start 1.1 V forward, and with fast HBTs hot the first steps fail.
Vtc tapc vcc pwl(0 0 0.5n -1.12)
XQTE1 tapc d2ep tee 0 npn13G2 Nx=1
XQTE2 tapc d2en tee 0 npn13G2 Nx=1
XQTE3 tapc d2ep tex 0 npn13G2 Nx=1
XQTE4 tapc d2en tex 0 npn13G2 Nx=1
XMTE1 tee vbn 0 0 sg13_lv_nmos w=0.46u l=2u m=64
XMTE2 tex vbn 0 0 sg13_lv_nmos w=0.46u l=2u m=1
XQTO1 tapc d2op toe 0 npn13G2 Nx=1
XQTO2 tapc d2on toe 0 npn13G2 Nx=1
XQTO3 tapc d2op tox 0 npn13G2 Nx=1
XQTO4 tapc d2on tox 0 npn13G2 Nx=1
XMTO1 toe vbn 0 0 sg13_lv_nmos w=0.46u l=2u m=64
XMTO2 tox vbn 0 0 sg13_lv_nmos w=0.46u l=2u m=1

* wire est, retime outputs to tap delay and demultiplexer
Crep rep 0 10f
Cren ren 0 10f
Crop rop 0 10f
Cron ron 0 10f
Crcp rcp 0 10f
Crcn rcn 0 10f
* wire est, followers across the slice
Cd2ep d2ep 0 20f
Cd2en d2en 0 20f
Cd2op d2op 0 20f
Cd2on d2on 0 20f
Cfcp fcp 0 20f
Cfcn fcn 0 20f

* 4 GHz for the demultiplexer latches, in phase and quadrature, through followers
V4p c40p vcc pulse(-0.45 -0.15 {start} 20p 20p 105p 250p)
V4n c40n vcc pulse(-0.15 -0.45 {start} 20p 20p 105p 250p)
V4qp c40qp vcc pulse(-0.45 -0.15 {startq} 20p 20p 105p 250p)
V4qn c40qn vcc pulse(-0.15 -0.45 {startq} 20p 20p 105p 250p)
R4p c40p c41p 50
R4n c40n c41n 50
R4qp c40qp c41qp 50
R4qn c40qn c41qn 50
XF4 c41p c41n c4p c4n vbn vcc 0 emfol
XF4Q c41qp c41qn c4qp c4qn vbn vcc 0 emfol

* the other eight loads of the moved clock, as XCKA's: six slicer latches, the error
* retime and phase O's retime
XL1 vcc low ckrp ckrn l1p l1n vbn vcc 0 cml_latch itail=1.2m
XL2 vcc low ckrp ckrn l2p l2n vbn vcc 0 cml_latch itail=1.2m
XL3 vcc low ckrp ckrn l3p l3n vbn vcc 0 cml_latch itail=1.2m
XL4 vcc low ckrn ckrp l4p l4n vbn vcc 0 cml_latch itail=1.2m
XL5 vcc low ckrn ckrp l5p l5n vbn vcc 0 cml_latch itail=1.2m
XL6 vcc low ckrp ckrn l6p l6n vbn vcc 0 cml_latch itail=1.2m
XL7 vcc low ckrn ckrp l7p l7n vbn vcc 0 cml_latch itail=0.6m
XL8 vcc low ckrp ckrn l8p l8n vbn vcc 0 cml_latch itail=1.2m

.control
tran 1p {stop} 0 2p uic
compose tbit values {tbit}
compose dbit values {dbit}
compose dprev values {dprev}
compose kind values {kind}
compose shift values {shift}
compose critical values {critical}
let ck = v(cksp)-v(cksn)
let ckr = v(ckrp)-v(ckrn)
let ring_e = v(rep)-v(ren)
let ring_o = v(rop)-v(ron)
let copy = v(rcp)-v(rcn)
let sin_e = v(sep)-v(sen)
let sin_o = v(sop)-v(son)

* every bit of the loop at nominal timing, read while its retime latch holds
let k = 0
while k < {count}
  let tn = tbit[$&k]*1e-12
  let ta = tn - 20e-12
  let tb = tn + 20e-12
  meas tran te when ck=0 cross=1 from=$&ta to=$&tb
  let tr = te + 100e-12
  let sent = dbit[$&k]
  let previous = dprev[$&k]
  meas tran vbefore find ck at=$&ta
  let phase = 0
  if vbefore > 0
    let phase = 1
  end
  if phase = 1
    meas tran rv find ring_e at=$&tr
  else
    meas tran rv find ring_o at=$&tr
  end
  let dec = 0
  if rv > 0
    let dec = 1
  end
  let offset_ps = (te - tn)*1e12
  echo loop_bit $&phase $&dec $&sent $&offset_ps

* the selected slicer's input and output around the sampling edge
  if critical[$&k] = 1
    let ts0 = te - 60e-12
    let ts1 = te + 60e-12
    let th = -{h1}
    if previous = 1
      let th = {h1}
    end
    if phase = 1
      let sin = sin_e - th
      if previous = 1
        let sq = v(xe.xlp.qap)-v(xe.xlp.qan)
      else
        let sq = v(xe.xlp.qbp)-v(xe.xlp.qbn)
      end
    else
      let sin = sin_o - th
      if previous = 1
        let sq = v(xo.xlp.qap)-v(xo.xlp.qan)
      else
        let sq = v(xo.xlp.qbp)-v(xo.xlp.qbn)
      end
    end
    meas tran tin when sin=0 cross=LAST from=$&ts0 to=$&te
    let tout = te + 1
    if dec = sent
      meas tran tout when sq=0 cross=LAST from=$&ts0 to=$&ts1
    end
    let lead_ps = (te - tin)*1e12
    let cq_ps = (tout - te)*1e12
    echo loop_critical $&phase $&lead_ps $&cq_ps
  end

* the copy: E bits of the PRBS at nominal timing, then the sweep
  if kind[$&k] > 0
* The moved closing is searched half a UI either side of one UI after the slicer's
* edge less the shift: the last steps close on either side of that edge.
    let tc0 = te + 31.25e-12 - shift[$&k]*1e-12
    let tc1 = te + 93.75e-12 - shift[$&k]*1e-12
    meas tran tcl when ckr=0 rise=1 from=$&tc0 to=$&tc1
    let tcr = tcl + 30e-12
    meas tran cv find copy at=$&tcr
    let cdec = 0
    if cv > 0
      let cdec = 1
    end
    let moved_ps = shift[$&k]
    let closing_ps = (tcl - te)*1e12
    if kind[$&k] = 2
      echo copy_bit $&cdec $&sent
    else
      echo sweep_step $&moved_ps $&closing_ps $&cdec $&sent
    end
  end
  let k = k + 1
end
.endc
.end
"""


def read_loop(text):
    bits = records(text, "loop_bit", 4)
    critical = records(text, "loop_critical", 3)
    copy = records(text, "copy_bit", 2)
    sweep = records(text, "sweep_step", 4)
    if sweep.shape[0] != SWEEP_STEPS:
        raise BenchError(f"{sweep.shape[0]} sweep steps, expected {SWEEP_STEPS}")
    # each step's closing must sit its shift ahead of the first step's
    moved = sweep[0, 1] - sweep[:, 1]
    off = np.flatnonzero(np.abs(moved - sweep[:, 0]) > CLOCK_TOLERANCE * 1e12)
    if off.size:
        row = sweep[off[0]]
        raise BenchError(f"the sweep step {row[0]:.0f} ps early closes {row[1]:.1f} ps after "
                         f"the sample, not its shift ahead of the first step's "
                         f"{sweep[0, 1]:.1f} ps")
    return dict(
        errors=int(np.sum(bits[:, 1] != bits[:, 2])), bits=bits.shape[0],
        clock_offset=float(np.max(np.abs(bits[:, 3]))) * 1e-12,
        copy_errors=int(np.sum(copy[:, 0] != copy[:, 1])), copy_bits=copy.shape[0],
        ring_cq=(float(np.max(critical[critical[:, 2] < 1e6, 2])) * 1e-12
                 if np.any(critical[:, 2] < 1e6) else None),
        input_lead=float(np.min(critical[:, 1])) * 1e-12, critical=critical,
        slack=slack(sweep[:, 0] * 1e-12, sweep[:, 2] == sweep[:, 3], SWEEP_STEP),
        sweep=sweep)


def check_leads(critical, apertures):
    """Every critical bit of the loop must cross its threshold at the pins ahead of its
    phase's aperture, or the loop's inputs are not where the rows say they are."""
    for phase, name in ((0, "O"), (1, "E")):
        leads = critical[critical[:, 0] == phase, 1] * 1e-12
        if leads.size == 0:
            raise BenchError(f"phase {name} has no critical bit in the loop run")
        if leads.min() < apertures[phase]["pin"]:
            raise BenchError(f"a critical bit of phase {name} crosses {leads.min() * 1e12:.2f} ps "
                             f"ahead of its clock at the pins, inside the aperture of "
                             f"{apertures[phase]['pin'] * 1e12:.2f} ps")


def main():
    header, netlist, folder = settings()
    text = spice.run(aperture_deck(header, netlist), folder, "aperture.sp", kit=False)
    apertures = read_aperture(text)
    text = spice.run(loop_deck(header, netlist, apertures), folder, "loop.sp", kit=False)
    loop = read_loop(text)
    if loop["clock_offset"] > CLOCK_TOLERANCE:
        raise BenchError(f"the loop run's slicer clock is {loop['clock_offset'] * 1e12:.1f} ps off "
                         "the aperture run's, so its inputs are not placed at the aperture")
    check_leads(loop["critical"], apertures)
    for row in loop["sweep"]:
        print(f"sweep: capture {row[0]:.0f} ps early (closing {row[1]:.1f} ps after the sample), "
              f"captured {row[2]:.0f}, sent {row[3]:.0f}")
    for phase, name in ((0, "o"), (1, "e")):
        ap = apertures[phase]
        print(f"aperture_{name}_ps = {ap['pin'] * 1e12:.2f}")
        print(f"slicer_cq_{name}_ps = {ap['cq'] * 1e12:.2f}")
    print(f"slicer_cq_ps = {max(a['cq'] for a in apertures.values()) * 1e12:.2f}")
    if loop["ring_cq"] is None:
        print("ring clock-to-Q: no critical bit was decided right")
    else:
        print(f"ring_cq_ps = {loop['ring_cq'] * 1e12:.2f}")
    print(f"input_lead_ps = {loop['input_lead'] * 1e12:.2f}")
    print(f"errors = {loop['errors']}")
    print(f"bits = {loop['bits']}")
    print(f"copy_errors = {loop['copy_errors']}")
    print(f"copy_bits = {loop['copy_bits']}")
    print(f"loop_slack_ps = {loop['slack'] * 1e12:.1f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError) as exc:
        print(f"spec_pair bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
