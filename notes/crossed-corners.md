# Crossed corners

The four locked corners move every device family together. The specification's ranges also
allow the families to part: supplies anywhere within 5 %, the junction anywhere from -40
to 105 C, and rppd, cap_cmim, the HBTs and the MOS devices each at either end of their own
spread. We ran the blocks' shortest benches once at such crossings, outside CI, to see
whether any block stops working or misses a row where the locked corners do not look.

## The crossings

`benches/crossed.toml` includes `signoff/korspec.toml`, and with it the locked rows, and
adds the corners below. Its comments say what each one stresses. `make crossed` runs the
set.

| name | MOS | HBT | rppd, cap_cmim | junction | vcc / vdd |
|---|---|---|---|---|---|
| fast_hot_low | ff | bcs | bcs | 105 C | 2.375 / 1.14 V |
| fast_hot_low_rcwide | ff | bcs | wcs | 105 C | 2.375 / 1.14 V |
| slow_hot_rcnarrow | ss | wcs | bcs | 105 C | 2.375 / 1.14 V |
| slow_cold_rcnarrow | ss | wcs | bcs | -40 C | 2.375 / 1.14 V |
| fast_cold_rcwide | ff | bcs | wcs | -40 C | 2.625 / 1.26 V |
| slow_hot_high | ss | wcs | wcs | 105 C | 2.625 / 1.26 V |
| fast_hot_high | ff | bcs | bcs | 105 C | 2.625 / 1.26 V |
| typ_rcwide | tt | typ | wcs | 27 C | 2.5 / 1.2 V |
| typ_rcnarrow | tt | typ | bcs | 27 C | 2.5 / 1.2 V |

wcs rppd has a sheet of 286 ohm against 260 typical and 234 bcs, and wcs cap_cmim is 10 %
above typical. The signoff headers of the runs carry these model sections, which is how we
checked that the corners are read as meant.

The file also holds project rows for the figures that the block benches print against the
plan's device limits (thin oxide 1.32 V, HBT VCE 1.5 V, base-collector forward 0.3 V from
design review L11, tap settling 125 ps, the error slicer's 400 mV full scale), and the
tree bench's own rows. It also holds the clock bench (`benches/clock.sp`: CK8 through the
clock buffer and the three HBT dividers with the lane's loads, 10 ns), whose script
`benches/clock_stress.py` reads every sg13_lv device's terminal pairs, bulk included, over
the whole transient. It costs 35 to 52 CPU s per corner, too much for CI, so `make crossed`
runs it at the locked corners as well. With `--corner`, signoff judges every row of a bench
at the corner named, so ctle_boost_slow is judged at every crossing as well.

## Results

Every figure is schematic, from `signoff sim benches/crossed.toml` on 20 December. The
rows of the slicer, ctle, term and tree benches come from a first set of runs on the cells
of commit e7d3f96, as did the summer's until its change below. Slicer, summer, ctle and term ran as one call over the seven
first crossings, and slow_hot_high had its own calls. Where one corner of a multi-corner
call stops, signoff records the row as not measured at every corner, so the slicer
figures at the other six crossings are read from their runs' logs against the same
limits. "stopped" means that the bench exited before printing the figure, and the notes
below hold the causes. The tree ran once, by hand, as the next section says.

The loop and latch benches stopped at several crossings in that first set, for faults of
their own, and were mended and run again on the present cells: the loop rows come from
one call per crossing on commit 9e3e735, and the latch rows from one call per crossing of
two samples on commit 73025f4, 9350a05 or f620fcb (the worse sample is shown; note "Latch
bench at the crossed corners: curve windows and undecided outputs" says which). Since the first set, the
slicer's sampling latch went from 1.5 to 1.2 mA and its front's sign bases gained a
diode; the slicer bench was not run again here.

The summer rows at every crossing come from one call on commit 92b2187, after its bleed
grew (note "Summer: the balanced pair's emitter past 1.32 V hot at the high supply").
Against the first set, its thin-oxide figure at slow_hot_high fell from 1.285 to 1.26 V,
the tap pairs' forward base-collector voltage rose by 1.4 mV at most, and the others
moved by 3 mV or less.

The column fast_hot_high, added for design review M4, and the row clock_thin_oxide come
from runs on commit 92b2187, on 21 December: one call of the slicer, summer, ctle, term and loop benches,
one call of the clock bench over the locked corners and the nine crossings, and one call
of the latch bench with two samples. Its tree rows come from the bench that CI runs, by
hand on commit 5889d6f, as the section "The benches that CI runs, at the crossings" says. Where a cell changed because of that crossing, the figure before the change
follows in brackets.

| row | limit | fast_hot_low | fast_hot_low_rcwide | slow_hot_rcnarrow | slow_cold_rcnarrow | fast_cold_rcwide | slow_hot_high | fast_hot_high | typ_rcwide | typ_rcnarrow |
|---|---|---|---|---|---|---|---|---|---|---|
| slicer_thin_oxide | at most 1.32 V | 1.188 | 1.188 | 1.183 | 1.011 | stopped | 1.372 miss | 1.287 | 1.184 | 1.184 |
| slicer_range_pos | at least 400 mV | 440.8 | 518.2 | 435.9 | 500.4 | stopped | 540 | 451.6 | 553.8 | 470.7 |
| slicer_range_neg | at most -400 mV | -440.8 | -518.2 | -435.9 | -500.4 | stopped | -540 | -451.6 | -553.8 | -470.7 |
| summer_thin_oxide | at most 1.32 V | 1.14 | 1.14 | 1.14 | 1.14 | 1.26 | 1.26 | 1.274 (1.334 miss) | 1.2 | 1.2 |
| summer_vce | at most 1.5 V | 1.062 | 1.055 | 1.095 | 1.213 | 1.180 | 1.085 | 1.065 | 1.139 | 1.147 |
| summer_cascode_forward | at most 0.3 V | 0.2888 | 0.2561 | 0.2771 | 0.2985 | 0.2453 | 0.2329 | 0.2844 | 0.2558 | 0.2861 |
| summer_tap_forward | at most 0.3 V | 0.2404 | 0.2822 | 0.2404 | 0.2272 | 0.2737 | 0.2864 | 0.2429 | 0.2771 | 0.2369 |
| summer_tap_settle | at most 125 ps | 90.35 | 92.35 | 99.42 | 95.13 | 81.08 | 97.01 | 85.92 | 90.29 | 88.29 |
| ctle_boost_slow | at least 6 dB | 7.886 | 8.944 | 7.162 | 7.758 | 10.05 | 8.215 | 8.005 | 9.069 | 7.985 |
| ctle_tail_drain | at most 1.32 V | 0.9815 | 0.9529 | 0.9335 | 0.8262 | 1.03 | 1.101 | 1.183 | 0.9675 | 0.9965 |
| ctle_vce | at most 1.5 V | 0.9362 | 0.8875 | 0.9908 | 1.076 | 1.019 | 0.9826 | 0.9722 | 0.9824 | 1.031 |
| termination | 90 to 110 ohm | 95.77 | 97.42 | 96.27 | 97.38 | 105.5 | 107.1 | 106.3 | 101.9 | 101.2 |
| termination_raw | none (ohm) | 91.97 | 109.3 | 94.47 | 91.63 | 105.5 | 111.2 | 91.29 | 108.2 | 91.12 |
| loop_slack | at least 10 ps | 52 | 48 | 48 | 48 | 48 | 48 | 48 | 48 | 48 |
| loop_errors | at most 0 bits | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| latch_offset_trimmed | at most 6 mV | 1.954 | 2.172 | 2.635 | 1.822 | 2.677 | stopped | stopped | 1.911 | 1.675 |
| latch_offset_raw | none (mV) | 53.77 | 53.61 | 62.70 | 52.36 | 38.85 | stopped | stopped | 52.68 | 52.93 |
| tree_errors | at most 0 bits | not run | not run | not run | not run | 0 | not run | 0 | not run | not run |
| tree_lines | at least 64 lines | not run | not run | not run | not run | 64 | not run | 64 | not run | not run |
| tree_stress | at most 1.32 V | not run | not run | not run | not run | 1.323 miss | not run | 1.304 | not run | not run |
| tree_setup | at least 50 ps | not run | not run | not run | not run | 135.8 | not run | 102.9 | not run | not run |
| tree_hold | at least 50 ps | not run | not run | not run | not run | 238.1 | not run | 219.1 | not run | not run |
| tree_delay_min | at least 0.08 ns | not run | not run | not run | not run | 0.1287 | not run | 0.1348 | not run | not run |
| tree_delay_max | at most 0.4 ns | not run | not run | not run | not run | 0.1351 | not run | 0.1422 | not run | not run |
| clock_thin_oxide | at most 1.32 V | 1.150 | 1.153 | 1.156 | 1.189 | 1.281 | 1.274 | 1.269 (1.393 miss) | 1.220 | 1.215 |

## What failed

Every failure met at the crossings so far, in short:

| crossing | what failed | cause | state |
|---|---|---|---|
| slow_hot_high | slicer_thin_oxide, 1.372 V on the threshold DAC's bit switches | sign bases at 0.76 vcc from plain dividers, with VBE small when hot | fixed in the cell, 1.286 V (note "Slicer DAC: bit switches past 1.32 V when hot at the high supply") |
| fast_cold_rcwide | tree_stress, 1.3234 V in the error branch's first 1:2 | the storage inverter's fast rise kicks q past vdd | fixed in the cell, 1.3088 V (note "CMOS latches: clock kicks past the thin-oxide limit at fast") |
| slow_hot_rcnarrow | loop_errors, 1 bit of 42 | the loop bench's aperture probe, not the loop | mended in the bench, 0 errors at every crossing |
| slow_hot_high | the latch bench stopped in its fine ramp in both samples | the slicers' memory of their last decision | open, pending row latch_slicer_memory |
| fast_hot_high | clock_thin_oxide 1.393 V and summer_thin_oxide 1.334 V | follower sinks, reset bleeds and the summer's balanced-pair node sit one small VBE under levels that follow vcc | fixed in the cells, 1.269 and 1.274 V |
| fast_hot_high | the tree bench stopped at 4.88 ns | time step too small in its 2 GHz divider at the bench's 10 ps step | open, pending row crossed_tree_fast_hot_high |
| fast_hot_high | tree_stress 1.391 V in a hand run at 5 ps | the bench's bias line still 50 mV low where its window opens | the CI bench starts from a held, settled state: 1.3038 V by hand |
| fast_hot_high | the model bench's path latency deck found no operating point | the HBT dividers; why was not found | the deck without its dividers guides the whole deck's point (note "Parameters at the crossed corners") |
| slow_cold_rcnarrow | the error slicer's shift read 0 ones of 54 | fixed codes 136 to 144 put its trip above every sample | the codes are placed from summer E's level (same note) |
| every crossing | `signoff sim benches/crossed.toml` refused to start | the file still named the latch bench that its include now holds | the bench comes from the include, and a test holds it |
| fast_cold_rcwide | the CI tree bench's power-up run stopped at 125 ps | time step too small on an emitter follower at the 10 ps limit, after true gmin stepping | run again at 2 ps; its transient then passed 30 minutes on the busy machine; open, pending row crossed_tree |
| fast_hot_high | the CI tree bench's transient passed its 1,500 s limit | the loaded machine: by hand with 7,200 s it ran its usual 7,097 points and met every tree row | open, pending row crossed_tree |
| fast_hot_high | the lane's operating point failed on the CTLE's input pair | not found | open, pending row crossed_not_run |
| slow_hot_high | the CI latch bench's start point failed on the clock buffer's input pair | not found; the sinks' earlier drops and a nodeset from 27 C did not help, rshunt at 1e7 solved it by hand | open, pending row crossed_not_run |


No block of the front end (rxpad, term, term_cal, ctle, cml2cmos) missed a row or stopped
at any crossing, so nothing was mended. The CTLE boosts least at slow_hot_rcnarrow, where
the fastest RC meets slow transistors. The termination calibrates with one comparator step
at every crossing and is highest at the high supply, because its target rises with vcc. A
run of the term bench at slow_hot_high and fast_cold_rcwide with the junction at -40, 27
and 105 C (`--at temp=`) gave 105.5 to 107.1 ohm, so the calibrated pair keeps 2.9 ohm
from the limit there. cml2cmos ran inside the termination's comparator at every crossing
and inside the tree at fast_cold_rcwide. Its input pair's gates follow the input one VBE
down and then through a 0.6 divider, so they too rise when VBE falls hot at the high
supply. An operating point of cml2cmos alone at slow_hot_high, input high at vcc, put them
at 1.138 V (by hand, on the header of that corner's term run).

The ctle bench reads the CTLE's tail drain only at the operating point, and that drain is
highest hot at the high supply. We therefore ran its generated deck by hand as a
transient, with a 1 GHz square of 20 ps edges at the source (about 0.8 Vppd at the pads,
no channel), a harder input than the channel can deliver:

| corner | tail drain, peak (V) | input pair VCE, peak (V) | input pair base over collector, peak (V) |
|---|---|---|---|
| slow_hot_high | 1.268 | 1.371 | 0.571 |
| fast_hot_low | 1.136 | 1.270 | 0.531 |
| fast | 1.214 | 1.447 | 0.593 |
| slow | 1.067 | 1.329 | 0.587 |
| cold | 0.963 | 1.445 | 0.658 |

The tail drain keeps 52 mV from the thin-oxide limit at slow_hot_high, and VCE stays under
1.5 V at all five. The base-collector junction comes 0.53 to 0.66 V forward on the edges
of this input at the locked corners as much as at the crossings, so we read it as a
property of this stimulus, which puts the full swing into the CTLE's peaking, and not of
the crossings. We did not repeat it behind the channel.

Two rows missed in the first set, in blocks that other work owns:

- slicer_thin_oxide at slow_hot_high: the node that joins the slicer DAC's thin-oxide bit
  switches sits one VBE under a base at 0.76 vcc, and no locked corner joins 105 C with
  the high supply (note "Slicer DAC: bit switches past 1.32 V when hot at the high
  supply").
- tree_stress at fast_cold_rcwide: 10 of 2,899 thin-oxide devices are over the limit, the
  worst `xtree.xb8.x1ma.xmn4` and `xtree.xb8.x1sa.xmn1` in the error line's branch. This
  is the kick that the note "CMOS latches: clock kicks past the thin-oxide limit at fast"
  describes (1.3214 V at the locked fast corner), a little higher with the wcs passives.
The other stops and the one missed bit were faults of the benches, and the blocks behind
them work:

- The loop bench stopped at its first picosecond at fast_hot_low and fast_hot_low_rcwide,
  because its summer tap loads started with their collectors 1.12 V below ground, and at
  its last sweep step at fast_cold_rcwide, where it searched the moved closing from the
  slicer's edge on. At slow_hot_rcnarrow it read 1 bit of 42 wrong, phase O's only
  critical bit, while the loop kept its slack: its aperture probe, an alternating input,
  timed phase O on rises, while the critical bits cross from a run the other way, and
  that aperture is 3 ps later there. All three are mended, and the loop now meets both
  rows at every crossing (note "Loop bench at the crossed corners: two bench faults and
  one missed bit").
- The slicer bench cannot read code 255 at fast_cold_rcwide, nor at the locked cold
  corner, because its sweep ends at 560 mV (note "Slicer bench: full scale beyond the
  sweep at cold and fast_cold_rcwide").
- The latch bench stopped in its threshold curve at five crossings, because its windows
  assumed 2 mV per code. At slow_hot_high it passed the curve and then stopped on its rule
  that an output under 20 mV 50 ps after the sample is no decision, for a sample that
  landed near the trip. A comparison run at the locked slow corner met
  latch_offset_trimmed with 2.401 mV, with as many slow decisions and its smallest output
  at 29 mV. Once those were mended, its wide ramp fell short at slow_hot_rcnarrow, where
  the two taps that carried its input steer only 99.5 mV, and it sat about the summers'
  own output at zero input rather than about zero. Three taps now carry the input, the
  ramp is placed on the summers' measured transfer and spans 100 mV per side about zero,
  and the bench runs through in both samples at seven crossings. At slow_hot_high it
  stopped in its fine ramp in both samples: the slicers' trips on a rising ramp lie 16 to
  22 mV above those on a falling one there, a memory of the last decision that the fine
  ramp's 16 mV per side does not hold, and that the logic's trim on a held input may
  leave as an offset of half the split (note "Latch bench at the crossed corners: curve
  windows and undecided outputs").
- The tree bench accepts only the four locked corner names. We ran it by hand on the
  header and netlist that `signoff sim benches/crossed.toml tree --corner
  fast_cold_rcwide` had written, with the corner's supplies and the name fast, which the
  bench only prints. The run took 3,097 CPU seconds and 3,363 s of wall time, against the
  bench's own time-out of 3,600 s. It compared 136 bits on each of the 64 lines with no
  error.

## The crossing fast_hot_high

Fast MOS and HBTs at 105 C under the high supplies give the smallest VBE under the highest
vcc, and with bcs rppd the smallest resistor drops. Every node that sits a VBE or a
resistor drop under a level that follows vcc is highest there, and no locked corner joins
these. The first runs there, on the cells of commit cd3fa1f, put two blocks over the
thin-oxide limit:

- The clock bench missed its row on the sinks of the 2 GHz divider's in-phase follower,
  with 11 of its 126 sg13_lv devices over 1.32 V: every divider follower's sink, the
  clock buffer's and the dividers' reset bleeds. The followers drop 0.72 V and the clock buffer
  0.68 V to their sinks now, and the reset bases sit at 0.70 vcc (note "Follower and
  clock-buffer sinks past 1.32 V hot at the high supply"). The bench's worst device is
  then cml2cmos's output stage.
- The summer missed its row on the balanced pair's emitter node with every tap at full
  scale. Its bleed is six times wider now (note "Summer: the balanced pair's emitter past
  1.32 V hot at the high supply").

The slicer's DAC node sits 1 mV above its figure at slow_hot_high, and the slicer, ctle,
term and loop benches met every row there.

The tree bench stopped at 4.88 ns with a time step too small in the 2 GHz divider's
track pair, at its step limit of 10 ps, on the cells before and after the fix
(`signoff sim benches/crossed.toml tree --corner fast_hot_high`). A dev deck of the bench's
sources, dividers, launch latches and cml2cmos without the tree stopped the same way at
4.63 ns and ran through with the limit at 5 or 2 ps. We therefore ran the bench's own
script by hand with its step limit set to 5 ps, on the header that signoff had written
for the crossing and the tree's cells of commit 92b2187. It took 1,064 CPU s, and its
figures are those in the table. Its thin-oxide figure comes from the start of its window: the divider's reset
holds its in-phase follower high from 3 to 4 ns, while the bench's bias line, a diode
with a plain capacitor, is still 50 mV under its final 0.586 V, so the sink draws less
and drops less. From 6 ns on the worst device in that run is the reset NMOS on `ym` of
the tree's 500 MHz divider at 1.3049 V, the kick that the note "CMOS latches: clock kicks
past the thin-oxide limit at fast" describes, and the follower sinks reach 1.2864 V over
6 to 10 ns and 1.2656 V after 10 ns, as the bias settles. The same hand run on commit
25a9a5e, with the follower drop at 0.68 V, read 1.4179 V and 1.2981 V after 10 ns.

At the locked fast corner, on the same commit, the tree bench at its own 10 ps step read
1.3084 V, also on the reset NMOS on `ym`, with the follower sinks at 1.187 V, and the
clock bench 1.2778 V, on cml2cmos. That reset NMOS thus keeps only 12 to 15 mV from the
limit at both corners, short of the 30 mV we aim at. A smaller master input gate in
`cmos_div2` moved it by 5 mV in the tree step deck (note "CMOS latches: clock kicks past
the thin-oxide limit at fast"), and we did not change the cell.

The latch bench stopped in both samples at its threshold curve's operating point, on a
"singular matrix" warning that ngspice printed during gmin stepping before it converged,
which the bench takes as a failed run.

## The benches that CI runs, at the crossings

On 21 December we ran the lane, the tree and the latch benches as CI now has them at the
crossings that stress them most, with `signoff sim benches/crossed.toml` on commit
5bb1d45 (schematic), several runs sharing the machine's eight cores.

The lane at slow_cold_rcnarrow met every locked row: 0 errors in 168 bits on the eight
lines, 0 in 16 on the carried CMOS branch, a worse eye of 304.7 mVppd and 0.873 UI at the
sampling instant, 10.302 pJ/bit, and the model's eye within 5.0 % in height and 6.1 % in
width. Its first CMOS 1:2 kept 54.7 ps of set-up and 68.0 ps of hold. Its project rows
read as at the locked corners: 0 select errors, no disagreement between the +h1 and -h1
slicers on 100 and 99 bits, 7 error samples that must read one, against 8. The bench
cost 1,767 CPU s, 1,050 of them in the lane's transient and 277 in the path latency
deck. At fast_hot_high the parameter part ran, its path latency deck through the
fallback above, and the logic trained on the model; then the lane's own operating point
failed on the CTLE's input pair. The same deck with rshunt at 1e7 had not converged after
900 s, by hand.

Through signoff the tree bench stopped at both crossings it ran, without a figure: see the
table above. At fast_cold_rcwide the bench now runs its power-up again at a 2 ps limit
when the first stops on a time step too small, which took that run 523 CPU s. At
fast_hot_high we ran the bench's script by hand on the header signoff had written, with
its ngspice time-out raised from 1,500 to 7,200 s. It met every tree row: 0 errors on the
64 lines and the 8 error lines, 128 bits per line, tree_stress 1.3038 V with no
thin-oxide device over 1.32 V, set-up 102.9 ps, hold 219.1 ps, output delay 0.1348 to
0.1422 ns. Its transient took the same 7,097 time points as at the locked corners, and
the run 2,159 CPU s and 51 minutes on the loaded machine, so the bench's time-out, not
the circuit, stopped it through signoff. This closes design review M4 for the tree: with
the sinks' new drops no sg13_lv device of the slicer, summer, clock or tree benches
exceeds 1.32 V at fast_hot_high.

The latch bench ran two samples at slow_hot_high and at fast_hot_high. At slow_hot_high
both stopped at the start deck's operating point, on the clock buffer's input pair, after
dynamic and true gmin stepping, source stepping and the transient operating point had
failed. By hand, the sinks' drops before the fast_hot_high fix (0.55 V) and a nodeset
from the same deck's point at 27 C failed the same way, and with rshunt at 1e7 the point
solved by dynamic gmin stepping. A retry at 1e7 in the bench (commit 992fe61, branch
latchshunt, not merged) never ran there: the first attempt's stepping alone passed the
bench's 10 minutes on the loaded machine. At fast_hot_high one sample read
a residual of 5.37 mV and a raw offset of 39.1 mV, and the other walked O- a second time
and passed the bench's 10 minutes.

## What was not run

The lane ran at slow_cold_rcnarrow and fast_hot_high only, about 30 CPU minutes per
crossing. The latch bench that CI runs ran at slow_hot_high and fast_hot_high only, two
samples each, the fewest that `signoff sim` draws, against the eight of its locked row;
the table's latch rows come from the earlier bench. The tree figures in the table come
from the earlier bench. `make crossed` has not been run as a whole; with the misses above
it ends in a failure.
