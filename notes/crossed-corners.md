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
| typ_rcwide | tt | typ | wcs | 27 C | 2.5 / 1.2 V |
| typ_rcnarrow | tt | typ | bcs | 27 C | 2.5 / 1.2 V |

wcs rppd has a sheet of 286 ohm against 260 typical and 234 bcs, and wcs cap_cmim is 10 %
above typical. The signoff headers of the runs carry these model sections, which is how we
checked that the corners are read as meant.

The file also holds project rows for the figures that the block benches print against the
plan's device limits (thin oxide 1.32 V, HBT VCE 1.5 V, base-collector forward 0.3 V from
design review L11, tap settling 125 ps, the error slicer's 400 mV full scale), and the
tree bench's own rows. With `--corner`, signoff judges every row of a bench at the corner
named, so ctle_boost_slow is judged at every crossing as well.

## Results

Every figure is schematic, from `signoff sim benches/crossed.toml` on 20 December. The
rows of the slicer, summer, ctle, term and tree benches come from a first set of runs on
the cells of commit e7d3f96. Slicer, summer, ctle and term ran as one call over the seven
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

| row | limit | fast_hot_low | fast_hot_low_rcwide | slow_hot_rcnarrow | slow_cold_rcnarrow | fast_cold_rcwide | slow_hot_high | typ_rcwide | typ_rcnarrow |
|---|---|---|---|---|---|---|---|---|---|
| slicer_thin_oxide | at most 1.32 V | 1.188 | 1.188 | 1.183 | 1.011 | stopped | 1.372 miss | 1.184 | 1.184 |
| slicer_range_pos | at least 400 mV | 440.8 | 518.2 | 435.9 | 500.4 | stopped | 540 | 553.8 | 470.7 |
| slicer_range_neg | at most -400 mV | -440.8 | -518.2 | -435.9 | -500.4 | stopped | -540 | -553.8 | -470.7 |
| summer_thin_oxide | at most 1.32 V | 1.14 | 1.14 | 1.14 | 1.14 | 1.26 | 1.285 | 1.2 | 1.2 |
| summer_vce | at most 1.5 V | 1.064 | 1.057 | 1.097 | 1.216 | 1.183 | 1.088 | 1.142 | 1.149 |
| summer_cascode_forward | at most 0.3 V | 0.2889 | 0.2562 | 0.2772 | 0.2986 | 0.2453 | 0.2331 | 0.2558 | 0.2862 |
| summer_tap_forward | at most 0.3 V | 0.2396 | 0.2814 | 0.2391 | 0.2261 | 0.273 | 0.285 | 0.2761 | 0.236 |
| summer_tap_settle | at most 125 ps | 90.35 | 92.35 | 99.42 | 95.13 | 81.08 | 97.01 | 90.29 | 88.29 |
| ctle_boost_slow | at least 6 dB | 7.886 | 8.944 | 7.162 | 7.758 | 10.05 | 8.215 | 9.069 | 7.985 |
| ctle_tail_drain | at most 1.32 V | 0.9815 | 0.9529 | 0.9335 | 0.8262 | 1.03 | 1.101 | 0.9675 | 0.9965 |
| ctle_vce | at most 1.5 V | 0.9362 | 0.8875 | 0.9908 | 1.076 | 1.019 | 0.9826 | 0.9824 | 1.031 |
| termination | 90 to 110 ohm | 95.77 | 97.42 | 96.27 | 97.38 | 105.5 | 107.1 | 101.9 | 101.2 |
| termination_raw | none (ohm) | 91.97 | 109.3 | 94.47 | 91.63 | 105.5 | 111.2 | 108.2 | 91.12 |
| loop_slack | at least 10 ps | 52 | 48 | 48 | 48 | 48 | 48 | 48 | 48 |
| loop_errors | at most 0 bits | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| latch_offset_trimmed | at most 6 mV | 1.954 | 2.172 | 2.635 | 1.822 | 2.677 | stopped | 1.911 | 1.675 |
| latch_offset_raw | none (mV) | 53.77 | 53.61 | 62.70 | 52.36 | 38.85 | stopped | 52.68 | 52.93 |
| tree_errors | at most 0 bits | not run | not run | not run | not run | 0 | not run | not run | not run |
| tree_lines | at least 64 lines | not run | not run | not run | not run | 64 | not run | not run | not run |
| tree_stress | at most 1.32 V | not run | not run | not run | not run | 1.323 miss | not run | not run | not run |
| tree_setup | at least 50 ps | not run | not run | not run | not run | 135.8 | not run | not run | not run |
| tree_hold | at least 50 ps | not run | not run | not run | not run | 238.1 | not run | not run | not run |
| tree_delay_min | at least 0.08 ns | not run | not run | not run | not run | 0.1287 | not run | not run | not run |
| tree_delay_max | at most 0.4 ns | not run | not run | not run | not run | 0.1351 | not run | not run | not run |

## What failed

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

## What was not run

The lane and the model bench's parameter measurement were not run at the crossings (about
10 CPU minutes per corner for the parameters alone). The latch bench ran two samples per
crossing, the fewest that `signoff sim` draws, against the eight of its locked row. The
tree ran at fast_cold_rcwide only. `make crossed` has not been run as a whole; with the
misses above it ends in a failure.
