#!/usr/bin/env python3
"""Pair bench: PRBS7 through the latch pair, closed in the look-ahead loop of two phases."""
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from korspec import spice  # noqa: E402
from korspec.prbs import prbs  # noqa: E402
from korspec.timing import all_crossings, crossings  # noqa: E402
from spec_pair import (H1, MAIN, UI, BenchError, clock_points, clock_pwl, edge_time,  # noqa: E402
                       pwl_text, ramps, settings, sources)

# Clocks and data wait for the slicers' sign dividers, as in the loop bench.
START = 2.5e-9
SETTLE_BITS = 8
COMPARED_BITS = 128         # one PRBS7 period and one bit
MIN_BITS = 127
TAIL_BITS = 2
SEED = 0x5A

# The summer output's ramps are centred LEAD ahead of the slicer clock, so that a
# transition after a run crosses its selected threshold there: later than any crossing
# of the lane's eye, ahead of the slicer aperture, and late enough that the slicer
# decides after its own edge. A short run of the clock buffer alone gives its delay.
LEAD = 12e-12
CLOCK_CYCLES = 8
CLOCK_TOLERANCE = 1.5e-12   # slicer clock of the loop run against the clock run

# a held bit must sit this far from zero at the end of its hold (half the retime swing)
HELD_MIN = 0.15

# The loop around the drawn pair is the bench's fixture: the slice's spec_pair level and
# the cells around it, simulated from the schematics that `make netlists` writes; the
# configuration names only the drawn pair.
FIXTURE = ["slicer_front", "cml_latch", "emfol", "clkbuf", "h1mux"]
LEVEL = ROOT / "cells" / "levels" / "spec_pair.spice"

WAVES = ["cksp", "cksn", "sep", "sen", "sop", "son",
         "xe.mp", "xe.mn", "xo.mp", "xo.mn", "rep", "ren", "rop", "ron"]


# ---- measurement

def retime_edges(rises, falls, nominal, phase):
    """Sample, closing and reopening edges of one bit's retime latch.

    The slicers of phase O (even bits) close on the rising slicer clock, those of
    phase E (odd bits) on the falling one. A phase's retime latch opens on its slicers'
    closing edge, closes one UI later and reopens one UI after that. Returns None when
    the clock has no such edges near NOMINAL.
    """
    own, other = (rises, falls) if phase == 0 else (falls, rises)
    if own.size == 0 or other.size == 0:
        return None
    k = int(np.argmin(np.abs(own - nominal)))
    sample = own[k]
    if abs(sample - nominal) > UI / 2:
        return None
    later = other[other > sample]
    if later.size == 0:
        return None
    closing = later[0]
    after = own[own > closing]
    if after.size == 0:
        return None
    return sample, closing, after[0]


def held_bit(t, q, at, minimum=HELD_MIN):
    """Bit a retime latch holds at AT: 1, 0, or -1 when it sits within MINIMUM of zero."""
    value = float(np.interp(at, t, q))
    if value >= minimum:
        return 1
    if value <= -minimum:
        return 0
    return -1


def settled(t, wave, moves, closing, reopening, sent):
    """When WAVE took the sent value: its last crossing before the closing edge if it
    shows that value there, else its first crossing after the edge, or the reopening
    edge if it never does within the hold. Nan if it never crossed."""
    if (float(np.interp(closing, t, wave)) > 0) == bool(sent):
        before = moves[moves < closing]
        return before[-1] if before.size else np.nan
    after = moves[(moves > closing) & (moves < reopening)]
    return after[0] if after.size else reopening


def decide(t, clock, muxes, outputs, times, bits, first, count):
    """COUNT bits from FIRST on, read where their retime latch holds them.

    A bit counts right only if its latch, which decides at its closing edge, still
    holds the sent value at the end of its hold phase. Returns one row per bit:
    n, phase, sample, closing, reopening, held, sent, the times the mux output and
    the latch output took the sent value, and the output's first crossing after the
    sample edge (nan if none).
    """
    rises = crossings(t, clock, 0.0, True)
    falls = crossings(t, clock, 0.0, False)
    mux_moves = [all_crossings(t, m, 0.0) for m in muxes]
    out_moves = [all_crossings(t, q, 0.0) for q in outputs]
    rows = []
    for n in range(first, min(first + count, len(bits))):
        phase = n % 2
        found = retime_edges(rises, falls, times[n], phase)
        if found is None:
            continue
        sample, closing, reopening = found
        mux_at = settled(t, muxes[phase], mux_moves[phase], closing, reopening, bits[n])
        out_at = settled(t, outputs[phase], out_moves[phase], closing, reopening, bits[n])
        moves = out_moves[phase][(out_moves[phase] > sample) & (out_moves[phase] < reopening)]
        moved = moves[0] if moves.size else np.nan
        rows.append((n, phase, sample, closing, reopening,
                     held_bit(t, outputs[phase], reopening), bits[n], mux_at, out_at,
                     moved))
    return np.array(rows, float).reshape(-1, 10)


def loop_slack(rows, column=8):
    """Least time from the latch output's (or the mux output's, column 7) taking the sent
    value to the latch's closing edge; negative when it comes after the edge.

    The retime latch regenerates from its own output nodes, so the bit is captured
    once they have crossed: read there, the slack has the latch's set-up taken off.
    """
    if np.isnan(rows[:, column]).any():
        raise BenchError("a retime latch's input or output never crossed before it closed")
    return float(np.min(rows[:, 3] - rows[:, column]))


def clock_to_q(rows):
    """Slowest retime output move after its own opening edge. The loop's inputs reach the
    retime latch after that edge, so the delay holds the slicer's decision and the mux."""
    moved = ~np.isnan(rows[:, 9])
    if not moved.any():
        raise BenchError("no retime output moved")
    return float(np.max(rows[moved, 9] - rows[moved, 2]))


def compared(rows):
    """Errors and bits compared; fewer than MIN_BITS fails."""
    if rows.shape[0] < MIN_BITS:
        raise BenchError(f"{rows.shape[0]} bits compared, fewer than {MIN_BITS}")
    return int(np.sum(rows[:, 5] != rows[:, 6])), rows.shape[0]


def figures(rows):
    """Errors, bits, loop slack and retime clock-to-Q from the rows of decide()."""
    errors, bits = compared(rows)
    return dict(errors=errors, bits=bits, slack=loop_slack(rows), mux_slack=loop_slack(rows, 7),
                cq=clock_to_q(rows))


def input_lead(t, pins, rows, bits):
    """Least lead at the slicer pins of a transition after a run over its selected threshold."""
    leads = []
    for row in rows:
        n, phase, sample = int(row[0]), int(row[1]), row[2]
        if n < 2 or not (bits[n - 2] == bits[n - 1] != bits[n]):
            continue
        threshold = H1 if bits[n - 1] else -H1
        moves = all_crossings(t, pins[phase] - threshold, 0.0)
        moves = moves[(moves < sample) & (moves > sample - UI)]
        if moves.size == 0:
            raise BenchError(f"bit {n} never crossed its selected threshold in its UI")
        leads.append(sample - moves[-1])
    if not leads:
        raise BenchError("no transition after a run among the compared bits")
    return float(min(leads))


def buffer_delay(rises, falls, start, cycles):
    """Delay of the slicer clock's rising and falling crossings after the bench clock's,
    as the median over the last half of CYCLES periods from START."""
    delays = []
    for edges, offset in ((rises, 0.0), (falls, UI)):
        nominal = start + offset + 2 * UI * np.arange(cycles // 2, cycles)
        found = []
        for time in nominal:
            near = edges[(edges > time - UI / 2) & (edges < time + UI / 2)]
            if near.size != 1:
                raise BenchError(f"{near.size} slicer clock crossings within half a UI of the "
                                 f"bench clock's edge at {time * 1e12:.1f} ps")
            found.append(near[0] - time)
        delays.append(float(np.median(found)))
    return tuple(delays)


# ---- decks

def clock_deck(header, netlist, wrfile):
    stop = START + 2 * UI * CLOCK_CYCLES
    clock = clock_points(START, np.zeros(CLOCK_CYCLES + 1), stop)
    return CLOCK.format(header=header, netlist=netlist, fixture=fixture_lines(),
                        sources=sources(clock_pwl(clock, 1), clock_pwl(clock, -1)),
                        stop=f"{stop * 1e12:.1f}p", wrfile=wrfile)


CLOCK = """\
* pair: the slicer clock buffer with the loop's loads
.include {header}
.include {netlist}
{fixture}
{sources}
* tap delay clock
XCKB ck8p ck8n ckbp ckbn vbn vcc 0 clkbuf rterm=5k

* the loop run's eight latch loads, data held
Vlow low vcc dc -0.3
XPE vcc low vcc low cksp cksn vcc low mep men vbn vcc 0 latch_pair
XPO vcc low vcc low cksn cksp vcc low mop mon vbn vcc 0 latch_pair
XRE vcc low cksn cksp rep ren vbn vcc 0 cml_latch itail=1.2m
XRO vcc low cksp cksn rop ron vbn vcc 0 cml_latch itail=1.2m
XL1 vcc low cksp cksn l1p l1n vbn vcc 0 cml_latch itail=1.2m
XL2 vcc low cksn cksp l2p l2n vbn vcc 0 cml_latch itail=0.6m

* wire est
Ccksp cksp 0 30f
Ccksn cksn 0 30f

.control
save v(cksp) v(cksn)
tran 1p {stop} 0 2p uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {wrfile} v(cksp) v(cksn)
.endc
.end
"""

def sent_bits():
    if COMPARED_BITS < MIN_BITS:
        raise BenchError(f"{COMPARED_BITS} bits to compare, fewer than {MIN_BITS}")
    return [int(b) for b in prbs(7, SETTLE_BITS + COMPARED_BITS + TAIL_BITS, seed=SEED)]


def deck(header, netlist, bits, delay, wrfile):
    count = len(bits)
    times = np.array([edge_time(START, n, delay) for n in range(count)])
    stop = times[-1] + 2 * UI

    # main cursor and h1 at the summer output
    symbols = 2 * np.array(bits) - 1
    levels = MAIN * symbols + H1 * np.concatenate(([symbols[0]], symbols[:-1]))
    wave = ramps(times - LEAD, levels, levels[0], stop)
    clock = clock_points(START, np.zeros(int(np.ceil(stop / (2 * UI))) + 1), stop)
    probes = " ".join(f"v({name})" for name in WAVES)
    text = DECK.format(header=header, netlist=netlist, fixture=fixture_lines(),
                       sources=sources(clock_pwl(clock, 1), clock_pwl(clock, -1)),
                       inp=pwl_text(wave, 1), inn=pwl_text(wave, -1),
                       start=f"{START * 1e12:.1f}p", startq=f"{(START + UI) * 1e12:.1f}p",
                       stop=f"{stop * 1e12:.1f}p", probes=probes, wrfile=wrfile)
    return text, times


DECK = """\
* pair: PRBS7 through the latch pair, two phases closed in the look-ahead loop
.include {header}
.include {netlist}
{fixture}
{sources}
* tap delay clock
XCKB ck8p ck8n ckbp ckbn vbn vcc 0 clkbuf rterm=5k

* summer outputs: main cursor and h1, 160 ohm per side
Vsum sum vcc dc -0.3
Bsp sump sum {inp}
Bsn sumn sum {inn}
Rsep sump sep 160
Rsen sumn sen 160
Rsop sump sop 160
Rson sumn son 160

* both phases as in the slice (spec_pair: fronts at +h1 and -h1 at code 32, the pair,
* retime and follower), each selected by the other
XE sep sen cksp cksn d2op d2on 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 vdd 0 0 vdd rep ren d2ep d2en vbn vcc vdd 0 spec_pair
XO sop son cksn cksp d2ep d2en 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 vdd 0 0 vdd rop ron d2op d2on vbn vcc vdd 0 spec_pair

* slicer clock's other loads: error slicer latch and error retime
Vlow low vcc dc -0.3
XL1 vcc low cksp cksn l1p l1n vbn vcc 0 cml_latch itail=1.2m
XL2 vcc low cksn cksp l2p l2n vbn vcc 0 cml_latch itail=0.6m

* retime loads: tap delay latch and the demultiplexer's first two latches
XTE1 rep ren ckbp ckbn te1p te1n vbn vcc 0 cml_latch itail=0.6m
XDE0 rep ren c4p c4n de0p de0n vbn vcc 0 cml_latch itail=0.4m
XDE1 rep ren c4n c4p de1p de1n vbn vcc 0 cml_latch itail=0.4m
XTO1 rop ron ckbn ckbp to1p to1n vbn vcc 0 cml_latch itail=0.6m
XDO0 rop ron c4qp c4qn do0p do0n vbn vcc 0 cml_latch itail=0.4m
XDO1 rop ron c4qn c4qp do1p do1n vbn vcc 0 cml_latch itail=0.4m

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

* follower loads: summer tap 2 pairs at full scale, and the error mux's select on phase O
* The collectors ramp with vcc, or their junctions start forward.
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
XMX vcc low vcc low d2op d2on xmp xmn vbn vcc 0 h1mux itail=0.6m

* wire est
Ccksp cksp 0 30f
Ccksn cksn 0 30f
Csep sep 0 10f
Csen sen 0 10f
Csop sop 0 10f
Cson son 0 10f
Crep rep 0 10f
Cren ren 0 10f
Crop rop 0 10f
Cron ron 0 10f
Cd2ep d2ep 0 20f
Cd2en d2en 0 20f
Cd2op d2op 0 20f
Cd2on d2on 0 20f

.control
save {probes}
tran 1p {stop} 0 2p uic
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {wrfile} {probes}
.endc
.end
"""


def fixture_lines():
    lines = []
    for name in FIXTURE:
        path = ROOT / "build" / "netlists" / f"{name}.spice"
        if not path.is_file() or path.stat().st_size == 0:
            raise BenchError(f"missing or empty fixture netlist {path} (make netlists)")
        lines.append(f".include {path}")
    lines.append(f".include {LEVEL}")
    return "\n".join(lines)


def main():
    header, netlist, folder = settings()
    bits = sent_bits()
    spice.run(clock_deck(header, netlist, "clock.txt"), folder, "clock.sp", kit=False)
    waves = spice.read_wrdata(folder / "clock.txt", ["v(cksp)", "v(cksn)"])
    try:
        clock = waves["v(cksp)"] - waves["v(cksn)"]
        delay = buffer_delay(crossings(waves["time"], clock, 0.0, True),
                             crossings(waves["time"], clock, 0.0, False), START, CLOCK_CYCLES)
    except ValueError as exc:
        raise BenchError(f"garbled waveform: {exc}") from exc

    text, times = deck(header, netlist, bits, delay, "pair.txt")
    spice.run(text, folder, "pair.sp", kit=False)
    waves = spice.read_wrdata(folder / "pair.txt", [f"v({name})" for name in WAVES])
    t = waves["time"]
    v = {name: waves[f"v({name})"] for name in WAVES}
    try:
        clock = v["cksp"] - v["cksn"]
        muxes = (v["xo.mp"] - v["xo.mn"], v["xe.mp"] - v["xe.mn"])
        outputs = (v["rop"] - v["ron"], v["rep"] - v["ren"])
        pins = (v["sop"] - v["son"], v["sep"] - v["sen"])
        rows = decide(t, clock, muxes, outputs, times, bits, SETTLE_BITS, COMPARED_BITS)
    except ValueError as exc:
        raise BenchError(f"garbled waveform: {exc}") from exc
    errors, count = compared(rows)
    offset = float(np.max(np.abs(rows[:, 2] - times[rows[:, 0].astype(int)])))
    if offset > CLOCK_TOLERANCE:
        raise BenchError(f"the loop run's slicer clock is {offset * 1e12:.1f} ps off the clock "
                         "run's, so its inputs are not placed where LEAD puts them")
    for row in rows[rows[:, 5] != rows[:, 6]]:
        print(f"wrong: bit {int(row[0])} phase {'OE'[int(row[1])]} held {int(row[5])}, "
              f"sent {int(row[6])}")
    print(f"errors = {errors}")
    print(f"bits = {count}")
    print(f"buffer_rise_ps = {delay[0] * 1e12:.2f}")
    print(f"buffer_fall_ps = {delay[1] * 1e12:.2f}")
    found = figures(rows)
    print(f"input_lead_ps = {input_lead(t, pins, rows, bits) * 1e12:.2f}")
    print(f"loop_slack_ps = {found['slack'] * 1e12:.2f}")
    print(f"mux_slack_ps = {found['mux_slack'] * 1e12:.2f}")
    print(f"cq_ps = {found['cq'] * 1e12:.2f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError) as exc:
        print(f"pair bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
