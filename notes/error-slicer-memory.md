# Error slicer: its trip follows its previous decision

Seen: in the lanes on the logic's codes the error slicer decided near its trip according to
its previous decision, so that no single threshold fitted the error line, and it decided
well above its DC curve at every corner (the error line note, section "After the dividers'
reset").

## How we measure it

The `error_slicer` bench puts the error slicer where the slice has it. Summer E is driven
through the CTLE's 143 ohm load per side and loaded by the two data slicers of its
look-ahead pair and by the error slicer; the error slicer drives the mux with both inputs
tied, the retime latch and the decimating latch's input; the clock comes through the
slice's buffer with the other phase's three latches on it. Between tests the summer
carries lane-like bits far below the threshold, so that the slicer decides mostly zeros,
as it does on the PRBS in the lane.

Each test is a bit a few mV either side of the threshold, after an odd bit 20 mV above it,
after an even bit that the slicer decided: a one at the summer's top (45 mV above) or a
large zero (540 mV below). The two classes share the odd bit, so they differ only in the
slicer's last decision and in the step that the front settles from. We read summer E at
the lane's sampling instant (the slicer clock's closing edge plus the aperture that the
lane measures), subtract the DC threshold that the parameter measurement finds with its
own deck at the code nearest 290 mV, and take the latch's decision at the end of its
hold.

The bench looks for both trips in passes. Each pass is one run: 12 UI of background, two
units built like the tests (one of each class, its test bit at its class's previous
level), then three tests per class. Every pass has the same background, so a test sees the
same history at the same place in any pass. The first pass aims at 20, 30 and 40 mV above
the threshold. Each later pass splits each class's bracket (from the highest margin
decided zero to the lowest decided one, over all passes so far) into four, or steps 10 mV
beyond the tests while they do not bracket the trip. It aims by the tests so far at the
same place, since the summer lands some 9 mV below its DC target, a little higher at each
later place, and at fast tops out steeply a few mV above the trips. We stop once both
brackets are 1.2 mV or narrower, after six passes at most. The trip is the midpoint of its
bracket. The memory is the difference between the two classes' trips, plus any overlap of
zeros above ones, and the shift is the larger trip. The tables under "Cause" and "Fix"
come from the earlier bench of two runs, which section "The bench in passes" compares with
this one.

To split latch from front, the bench also reads the front's output at the closing edge.
Referred to the summer by the front's DC gain, less the summer's margin, it gives the
front's own settling error at the trip (`front_one_mv`, `front_zero_mv`); the trip less
that error is the latch's trip (`latch_one_mv`, `latch_zero_mv`). This reading sees the
front only at the closing edge, not the path by which it got there, which the latch
integrates over its track phase.

We checked the measurement on saved waveforms of the earlier bench's runs: a threshold 10
mV high moves both trips by 10 mV and leaves the memory as it was, and an instant half a
UI late lands on the odd bits and stops the bench. The unit tests hold a shifted instant,
swapped classes, an offset threshold and missing decisions, and run the search on a model
of the slice: a latch with 3 or 6 mV of memory reads it within the bracket, a latch
without memory reads less than the bracket, one that trips lower after a zero swaps the
two trips, a trip below the first pass is still found, and a trip above the summer's top
or a pass that loses tests stops the bench.

## Cause

Dev runs of the bench of commit d0f1a86 at typ (schematic, code 145, DC threshold
290.29 mV, front gain 0.326). The first row is the netlist of commit c53a576, the slicer
as it was; the others are the netlist of commit d0f1a86 with the slicer latch changed as
listed.

| slicer latch | after a one (mV) | after a zero (mV) | memory (mV) | shift (mV) |
|---|---|---|---|---|
| before: `cml_latch`, 0.3 V per side, hold pair Nx=1 | 9.42 | 26.08 | 16.66 | 26.08 |
| before, with cross-coupled dummies against the kick | 12.77 | 24.76 | 11.99 | 24.76 |
| 0.15 V per side, hold pair Nx=1 | 31.73 | 38.28 | 6.55 | 38.28 |
| 0.15 V per side, hold pair Nx=2 (committed) | 20.51 | 26.18 | 5.67 | 26.18 |
| the same without the latch's self-heating | 0.76 | 5.73 | 4.96 | 5.73 |
| the same with cross-coupled dummies against the kick | 20.55 | 25.55 | 5.00 | 25.55 |
| 0.1 V per side, hold pair Nx=2 | 32.59 | 38.31 | 5.72 | 38.31 |
| 0.15 V per side, hold pair Nx=4 | 14.78 | 24.73 | 9.95 | 24.73 |

On the old slicer the latch accounts for 15.3 mV of the memory (its trips referred to the
summer, 6.49 and 21.76 mV) and the front's settling for 1.4 mV (-2.93 and -4.33 mV). The
front's gain of 0.326 shows whatever the latch keeps three times larger at the slicer
input. Two things carried the last decision through the latch's track phase:

- its outputs did not settle: they start the track phase at the full swing of the last
  decision and approach the new input through 250 ohm into the mux's two input pairs,
  20 fF of wire and the latch's own collectors, which left a few mV of the old decision at
  the closing edge against a track gain of about 6;
- the swing of its outputs at the start of the track phase kicks the front's outputs
  through the track pair's base-collector capacitance, in the sense of the last decision,
  and the front recovers with its own settling. Dummies that cancel that capacitance (HBTs
  with base and emitter tied, collector on the opposite output) took 4.7 mV off the old
  latch's memory.

The shift from the DC curve is the latch's self-heating. A slicer that decides zeros nine
times in ten, on an input far below its threshold, runs the zero side of its hold pair and
of its track pair warmer; an npn13G2 with Nx=1 has a thermal resistance of about 11 kK/W
and a thermal time constant of about 5 ns in the kit's model. The DC curve is taken with
the latch transparent and balanced, so it does not see this. Turning self-heating off in
the latch's six HBTs alone takes the shift down to that row's 5.73 mV.

## Fix

The slicer now has its own sampling latch (`slicer_latch` in the slicer's file) instead of
the shared `cml_latch`, at the same 1.2 mA:

- loads of 125 ohm, 0.15 V per side, which halves the outputs' time constant; 0.15 V per
  side still switches a mux input pair fully;
- the hold pair at Nx=2: with the lower load the hold pair's thermal offset counts twice as
  much against the smaller track gain, and the larger device halves its thermal
  resistance.

The dummies against the kick took only 0.7 mV off the new latch's memory, so we left them
out. The data slicers use the same cell. Its current is unchanged: the lane at typ spent
11.313 pJ/bit (dev run of the lane on commit d0f1a86, schematic). The loop bench kept its
slack: 44 ps at typ and 40 ps at slow with no error (dev runs of `spec_pair` on commit
d0f1a86, schematic), 4 ps less than before at each.

At every corner, dev runs of the bench of commit 16be736 (schematic). That bench places
the fine tests from the coarse tests near each trip, since at fast the summer tops out
27 mV above the threshold, and takes fewer tests and a coarser DC transfer of the summer
than the runs above:

| corner | code | after a one (mV) | after a zero (mV) | memory (mV) | shift (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| typ | 145 | 21.40 | 25.17 | 3.76 | 25.17 | 177 |
| slow | 145 | 18.89 | 27.51 | 8.62 | 27.51 | 207 |
| fast | 146 | 23.92 | 25.82 | 1.90 | 25.82 | 275 |
| cold | 126 | 17.49 | 26.31 | 8.82 | 26.31 | 223 |

At typ the three versions of the bench read 5.67, 4.72 (commit deaefe7) and 3.76 mV, so
the figure moves by about 2 mV with where the tests fall and with the thermal state that
they leave. At fast both trips lie within a few mV of the summer's top, where the tests
crowd together, so each is bracketed only to about 2.5 mV there (1 to 1.6 mV at the other
corners). On the bench of commit deaefe7 at fast, the slicer as it was read a memory of
8.64 mV and a shift of 25.01 mV, and the new one 2.28 and 27.47 mV.

## The bench in passes

The earlier bench (commit 16be736, unchanged in its method up to commit cd3fa1f) ran a
coarse pass of 13 tests per class 4 mV apart and a fine pass of nine per class, 504 UI of
the slice in two runs. It ran its DC decks in HSPICE mode, in which every point of a
sweep restarts from the junction start (the note "Threshold sweep stops at slow"), so the
summer's transfer alone took about 40 CPU s at fast. In CI's run of commit 6b3fd19 the bench
took 16 CPU minutes over the four corners (the review table, item P4). The present bench
runs its DC decks in ngspice's own mode, where the summer's transfer in 10 mV steps takes
a few seconds, and spends three or four passes of 92 UI on the trips. Each pass costs 2
to 3 CPU s for its operating point, which gmin stepping finds through latches that sit
bistable at the clock's mid level, and about 0.13 CPU s per UI.

Dev runs of the present bench on commit b8e68c8 (schematic), on this machine while other
jobs used all eight cores:

| corner | code | after a one (mV) | after a zero (mV) | brackets (mV) | memory (mV) | shift (mV) | passes | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| typ | 145 | 22.38 | 27.17 | 1.01, 0.82 | 4.79 | 27.17 | 3 | 51.2 |
| slow | 145 | 20.87 | 28.57 | 0.53, 0.69 | 7.70 | 28.57 | 3 | 44.8 |
| fast | 146 | 24.26 | 25.53 | 1.10, -0.18 | 1.45 | 25.53 | 4 | 75.6 |
| cold | 126 | 19.81 | 26.51 | 0.50, 0.77 | 6.70 | 26.51 | 3 | 52.4 |

The four corners took 3.7 CPU minutes in all. A negative bracket is an overlap. At fast a
test after a zero decided zero 0.18 mV above one that decided one, and the memory includes
it. The earlier bench, run again on commit cd3fa1f the same day, read the figures of the
table under "Fix" with these brackets (its runs at typ and fast while fewer other jobs
ran):

| corner | the earlier bench's brackets (mV) | its memory known to (mV) | present less earlier memory (mV) | the earlier bench's CPU (s) |
|---|---|---|---|---|
| typ | 1.04, 1.07 | 1.06 | +1.03 | 68.9 |
| fast | 2.86, 2.57 | 2.72 | -0.45 | 135.6 |
| cold | 1.35, 1.58 | 1.47 | -2.12 | 84.1 |

Each trip is known to half its bracket, so the memory to the sum of the two halves. At typ
and fast the present figure lies within the earlier bench's resolution, and at slow it
reads 0.92 mV below the earlier table. At cold the trips after a zero agree within 0.2 mV,
but the trip after a one reads 2.32 mV higher than the earlier bench's, beyond its
resolution.

The cause is a memory longer than one decision. The trip after a one falls with the ones
that the slicer decided over the tens of UI before the test. The earlier bench's trip
after a one at cold came from the last test of its fine pass, 18.17 mV above the
threshold, which followed three tests after a zero that lay above their trip and decided
one within the 50 UI before it. In a version of the passes that we did not keep, the first
test of each pass followed 32 UI of background alone. At slow a test 24.02 mV above the
threshold after a one decided zero in that place, while in another run of that version,
with its tests aimed elsewhere, a test 21.72 mV above it decided one as the third of its
pass. The memory read 4.63 mV in the first run and 7.58 mV in the second, as the brackets
fell at the first place or at later ones. The two units before the tests now give the
first test of a pass the history of the later ones, and every pass has the same
background. In a run of the present passes that aimed its tests otherwise and stopped
after three passes, the memory read 5.44, 7.39 and 6.69 mV at typ, slow and cold, within
0.65 mV of the table above. The figure still depends on the history that we chose: the
slicer decides ones in 16 to 19 % of its decisions in the passes, where it decided 12 to
19 % in the earlier bench and about one in ten on the lane's PRBS. The same dependence
would explain why the earlier bench's figure moved by about 2 mV between its versions
(section "Fix").

## What is still open

The memory stays above the project's row of 1 mV (half the 2 mV code step), so the row
`error_slicer_memory` fails. Neither self-heating nor the outputs' time constant (0.1 V
per side) nor the kick holds the rest (the first table). In the committed latch's run of
that table, at the tests next to each trip the latch decides one once its output at the
closing edge passes about 4 mV in both classes, while the front's output there is 1.75 mV
higher after a zero than after a one, and its average over the last 8 to 20 ps before the
edge differs by as much. So the latch still carries its last decision into the closing
edge, and a larger hold pair makes that worse (Nx=4). The hand-over at the clock edge is
not all of it either: with the clock pair weighted towards the track pair (its track side
at Nx=2) the memory read 3.75 mV at typ, as without, and weighted towards the hold pair
6.14 mV (dev runs of the bench of commit 16be736 on the latch so changed, schematic). We
held the front's output and drove the latch alone, in a dev deck that we did not keep: the
bench's clock, mux and retime latch, and the latch's inputs driven through 355 ohm and 20
fF per side (the front's load and our estimate of its output capacitance) with the same
classes, at typ on the netlist of commit 16be736. The committed latch tripped at 3.43 mV
after a one and 4.58 mV after a zero at its own input, a memory of 1.15 mV there, or 3.5
mV at the summer through the front's gain, as in the bench; the old latch tripped below
2.8 mV after a one and at 4.9 mV after a zero. So the rest sits in the latch and not in
the front's settling, but we have not found what in the latch holds it. In the lane at
fast the error line still has one mismatch (the error line note, section "After the
slicer's own latch").

The shift is not removed, so it must be modelled. The model's error slicer decides at its
DC curve; on transistors it decides higher by the bench's shift while the data hold it
mostly at zeros. The shift follows the share of zeros over some 5 ns, so a constant per
corner, measured under the lane's statistics as this bench does, is the first-order model:
the parameter measurement would run this bench's tests (or a shorter copy) and the model
would add the constant to the error slicer's threshold.
