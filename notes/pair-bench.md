# Pair bench: the latch pair in the closed look-ahead loop

The pair bench (`benches/pair.py`, bench `pair` of the latch_pair configuration) holds
row pair_errors. It builds both phases of the look-ahead decoder from the slice's own `spec_pair` level.
Each phase has two slicer fronts at code 32 (one at +h1, one at -h1), one latch pair,
the retime latch at 1.2 mA and its follower at 0.5 mA, and each pair's mux is selected by
the other phase's follower. We feed PRBS7 and count the bits that the retime latches
hold wrong.

## Input

The summer output carries a main cursor of 100 mV and a first post-cursor of 64 mV,
as NRZ with 20 ps ramps, through 160 ohm per side from a source 0.3 V under vcc. The
thresholds sit at the post-cursor, so after a one the input is 164 or -36 mV. The +h1
slicer decides both with 100 mV to spare, while the -h1 slicer takes -36 mV for a one.
A wrong select therefore turns every change of bit into an error.

Each ramp is centred 12 ps ahead of the slicer clock at the source. A change after a
run then crosses its selected threshold at the slicer pins about 9.5 ps ahead of the
clock (printed as input_lead_ps). That is later than any crossing of the lane's eye,
and still ahead of the slicer aperture that the loop bench measures. At this lead the
slicers decide after their own edge, so at cold the mux outputs move 1 to 7 ps after
the retime latch opens, and the loop's timing is exercised. A first version used 20 ps of lead.
There the mux outputs settled before the slicer edge, and at typ the slack read 66 ps,
more than a UI, because it measured the input's lead and not the loop.

The clock buffer's delay moves by 5 ps over the corners, so a short clock run (eight
cycles of the buffer with the loop's eight latch loads) measures it first, and the bench
places the ramps from it. The bench stops if the loop run's slicer clock lies more than
1.5 ps off the clock run's.

## Sources and loads

| net | source or load |
|---|---|
| CK8 | 20 ps edges, 0.8 V between levels at the source, 50 ohm per side, into the slicer clock's clkbuf and a second clkbuf with rterm 5k for the tap delay clock |
| slicer clock | both pairs' latches, both retime latches, the error slicer's latch and the error retime (cml_latch at 1.2 and 0.6 mA, data held), 30 fF per side |
| retime outputs | the tap delay latch (0.6 mA on the tap delay clock), the demultiplexer's first two latches (0.4 mA on 4 GHz through followers, in phase for E and in quadrature for O), 10 fF per side |
| followers | the other pair's select, the summer's tap 2 pairs at full scale (four bases and their tails), on phase O the error mux's select (h1mux at 0.6 mA, data held), 20 fF per side |
| wire est | 10 fF per side from each front to its pair and from each pair to its retime latch |

The loads on the retime outputs are the slice's own cells on clocks of the slice's
phase, so each presents its track or hold capacitance when the slice's does. The stages
behind them sit behind a latch and are left out. The two extra loads on the slicer clock
are cml_latch copies with their data held, because only their clock pair loads the
buffer, and it is the same as in the error slicer's latch.

## Run and reading

Clocks and data are held for 2.5 ns while the supplies, the bias line and the slicers'
sign dividers settle, as in the loop bench. Then 8 bits settle the loop and 128 are
compared, one whole PRBS7 period and one bit. The bench exits non-zero if fewer than
127 bits are compared. Both decks run with the loop bench's options and a 2 ps step
limit, which its time-step study checked against 1 ps (note "Loop bench: time step").

Each bit is read at its retime latch's own clock pins, which are the slicer clock's.
The latch opens on its slicers' closing edge, closes one UI later, and holds until it
reopens. A bit counts right only
if the latch still holds the sent value, by at least 0.15 V (half its swing), at the end
of that hold. The bench prints:

| figure | meaning |
|---|---|
| errors, bits | bits held wrong, and bits compared |
| loop_slack_ps | least time, over the compared bits, from the retime latch's output taking the sent value to the latch's closing edge, negative when it comes after the edge |
| mux_slack_ps | the same from the mux output, which leaves the latch's own delay in the slack |
| cq_ps | slowest retime output move after the latch's opening edge; the input arrives after that edge, so it holds the slicer's decision and the mux |
| input_lead_ps | least lead at the slicer pins of a change after a run over its selected threshold |
| buffer_rise_ps, buffer_fall_ps | the slicer clock buffer's delay from the clock run |
| cpu_s | both ngspice runs |

The retime latch regenerates from its output nodes, so it keeps a bit once they have
crossed, and the loop slack is read there. The broken cases below show how close that
comes to the real limit.

## Figures on the schematic

Bench of commit 5e8c3b1, one call per corner of
`signoff sim signoff/latch_pair.toml pair --corner NAME --schematic`:

| corner | errors / bits | loop_slack_ps | mux_slack_ps | cq_ps | input_lead_ps | buffer delay, rise (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| typ | 0 / 128 | 45.85 | 56.11 | 16.63 | 9.65 | 11.46 | 109 |
| slow | 0 / 128 | 35.45 | 50.54 | 27.04 | 9.49 | 14.26 | 87 |
| fast | 0 / 128 | 51.74 | 59.37 | 10.72 | 9.76 | 9.15 | 126 |
| cold | 0 / 128 | 45.12 | 55.73 | 17.37 | 9.67 | 12.29 | 103 |

Two runs shared the machine at a time; alone on it, typ took 67 s. The budget is 3 CPU
minutes per corner.

## Figures on the extracted pair

The configuration names only `latch_pair`; the fronts, retime latches, followers, clock
buffers and loads are the bench's fixture, which it reads from `build/netlists` (note
"Pair bench: the row judged on the extraction"). CI's run of commit 9e7f10c, one run per
corner with every core busy:

| corner | errors / bits | loop_slack_ps | mux_slack_ps | cq_ps | input_lead_ps | buffer delay, rise (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| typ | 0 / 128 | 38.78 | 50.10 | 23.70 | 9.68 | 15.70 | 79 |
| slow | 0 / 128 | 25.68 | 41.98 | 36.83 | 9.53 | 19.12 | 72 |
| fast | 0 / 128 | 46.83 | 55.06 | 15.66 | 9.77 | 12.73 | 104 |
| cold | 0 / 128 | 38.27 | 49.99 | 24.20 | 9.69 | 16.93 | 103 |

## Broken cases

We broke the loop by hand at typ, on copies of the bench's deck read by the bench's own
functions, and ran the same bits (the typ row above is the unbroken run):

| case | errors / bits | loop_slack_ps | mux_slack_ps |
|---|---|---|---|
| phase E's select lines swapped | 42 / 128 | -62.52 | -34.05 |
| retime clock 40 ps early | 0 / 128 | 0.37 | 11.02 |
| retime clock 43 ps early | 0 / 128 | -5.38 | 7.92 |
| retime clock 45 ps early | 46 / 128 | -62.56 | -62.54 |
| retime clock 52 ps early | 65 / 128 | -62.56 | -62.56 |
| retime clock 60 ps early | 65 / 128 | -62.56 | -62.55 |

In the moved cases both retime latches took their clock from a third clkbuf, fed by a
copy of the CK8 source moved earlier and loaded by those two latches only. Its lighter
load brought its edges about 5 ps earlier still, so the closing moved by 45.1 ps at
40 ps and by 48.2 ps at 43 ps (the change of mux_slack_ps, since the mux outputs take
their bits from the slicers, not from the retime clock). Each figure was read at the
moved clock's pins. The loop therefore keeps every bit with its retime closing 48.2 ps
early and loses them from about 50 ps. The loop slack printed at typ lies 2.4 to 4.4 ps
inside that limit, because a latch whose output has not quite crossed at its closing
edge can still regenerate to the right side (the 43 ps case). The mux output's crossing
alone reads 6 to 8 ps beyond the limit, which is why the bench reads the latch output.

A first reading took the mux output's last crossing before the closing edge, whatever
its sign. With the select swapped it still printed 56.17 ps, because the wrong bits'
last crossing lay a whole bit earlier. The bench now takes the time each output shows
the sent value, and the slack goes negative when it never does within the hold.

In the moved cases the loop did not recover once a retime latch had missed a bit,
because the wrong bit is the other phase's select. Every failing case failed from the
first compared bit on.
