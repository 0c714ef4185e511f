# Loop bench at the crossed corners: two bench faults and one missed bit

We first ran `signoff sim benches/crossed.toml spec_pair` once at each of the eight crossed
corners (schematic, 20 December, on the cells of commit e7d3f96). Three stopped in the
bench. Five gave their figures, and one of those met loop_slack but missed loop_errors.
All three causes lay in the bench (`benches/spec_pair.py`), and each is mended below.

## The loop run stopped at 1 ps at fast_hot_low and fast_hot_low_rcwide

Seen: `Timestep too small; time = 9.975e-13 ... trouble with xqte1`, and the bench exited
on the measures that follow. The aperture run before it completed.

Cause: the summer tap loads on the retime outputs had their collectors on `Vtc tapc vcc
dc -1.12`. The loop run starts with uic while vcc ramps from zero, so at t = 0 those
collectors sat at -1.12 V and the base-collector junctions of XQTE1 to XQTO4 were 1.1 V
forward. With fast HBTs at 105 C that current was large enough that the first steps
collapsed. The locked slow corner is as hot, but its HBTs are the worst-case ones, and
there it started.

Fix: `Vtc` ramps with vcc, as the supplies and the reference do.

## The last sweep step had no closing edge at fast_cold_rcwide

Seen: `measure tcl when(WHEN) : out of interval` at the 60 ps step, and the bench exited.

Cause: the sweep moves the copy's retime closing from about 62 ps after the slicer's edge
to within 2 ps of it, on either side at cold. The window that the first run searched
began at the slicer's edge.

Fix: each step's moved closing is now searched within half a UI of where the shift puts
it, one UI after the slicer's edge less the shift, and the bench stops unless every step
closes its own shift ahead of the first step's, within 1.5 ps.

## One bit wrong at slow_hot_rcnarrow

Seen: loop_slack met with 44 ps, and loop_errors missed with 1 of 42 bits wrong. The wrong
bit was phase O's only critical bit (a transition after a run, with its select changing
at the same time), decided 1 where 0 was sent. Its input crossed the selected threshold
7.75 ps ahead of the slicer clock at the pin.

The bench first measured each slicer's aperture on an alternating input about the +h1
threshold, so phase O (rising clock) only ever saw rising crossings and phase E only
falling ones, each one UI after the last. In the loop, a slicer selected by its previous
bit sees its threshold crossed from a run on one side only: the +h1 slicer falls after
ones, and the -h1 slicer, its mirror image, rises after zeros. Those are the critical
bits. So phase O's aperture was measured on a crossing that its critical bits never
make.

The present cells no longer show the miss, so we took a netlist of the present cells,
put the slicer front and the 1.5 mA slicer latch of commit e7d3f96 back, and ran by hand,
on the header of slow_hot_rcnarrow, the bench of commit b23fab5 that the first run used
and copies of it with the aperture run of this fix (schematic). On 1100 about +h1, which
makes every crossing a change after a run, the apertures at the pin came out as follows:

| bench | phase O rise | phase O fall | phase E rise | phase E fall | bits wrong | slack (ps) |
|---|---|---|---|---|---|---|
| alternating probe, as first run | 5.03 | not measured | not measured | 7.05 | 1 of 42 | 44 |
| 1100 probe, rise and fall timed | 5.01 | 8.03 | 5.04 | 9.06 | 0 of 42 | 48 |
| 1100 probe, falls timed (the bench now) | not timed | 8.03 | not timed | 9.06 | 0 of 42 | 48 |

A fall after a run needs 3 ps more lead than a rise in phase O, and the run adds 2 ps in
phase E. The earlier by-hand check, which moved the inputs 1 ps further ahead and found
the aperture for this pattern between 7.8 and 8.75 ps, agrees. The miss was therefore
the bench's: its inputs crossed inside the aperture of the pattern that it then judged.
The loop kept its slack, and with its inputs ahead of that aperture it decides every bit.

Fix: the aperture run times the falls of 1100 about +h1, one sweep per phase; the rises
come at the first lead and are not timed. The loop places its inputs 2 ps of source lead
ahead of that aperture, and the bench now stops unless every critical bit of the loop
crosses its threshold at the pins ahead of its phase's aperture.

The rise of 1100 about +h1 does not bound the loop, and it can be slow: with rises and
falls timed (the bench of commit 47a2b6b, `signoff sim benches/crossed.toml spec_pair
--corner fast_cold_rcwide`, present cells), every rise at fast_cold_rcwide came out wrong,
up to 11.9 ps of source lead, while the falls had their aperture at 7.36 ps at the pin,
and the bench stopped. A selected slicer never sees that crossing: the +h1 slicer is
selected after a one, so its input cannot come from a run of zeros.

## Runs after the fixes

On the present cells, with the bench at commit 9e3e735 (schematic, 20 December), one call
per corner; the typ and slow rows from `signoff sim signoff/korspec.toml spec_pair
--corner NAME`, the crossings from `signoff sim benches/crossed.toml spec_pair --corner
NAME`:

| corner | loop_slack (ps) | loop_errors (bits) | aperture O / E at the pin (ps) | critical bits' least lead at the pin (ps) |
|---|---|---|---|---|
| fast_hot_low | 52 | 0 of 42 | 8.21 / 9.21 | 11.21 |
| fast_hot_low_rcwide | 48 | 0 of 42 | 8.92 / 8.89 | 11.98 |
| slow_hot_rcnarrow | 48 | 0 of 42 | 10.18 / 10.17 | 13.28 |
| fast_cold_rcwide | 48 | 0 of 42 | 7.36 / 7.37 | 10.40 |
| slow_cold_rcnarrow | 48 | 0 of 42 | 8.44 / 8.43 | 11.55 |
| slow_hot_high | 48 | 0 of 42 | 9.88 / 10.87 | 13.07 |
| typ_rcwide | 48 | 0 of 42 | 8.97 / 9.93 | 12.10 |
| typ_rcnarrow | 48 | 0 of 42 | 9.23 / 9.23 | 12.28 |
| typ | 48 | 0 of 42 | 8.61 / 9.59 | 11.71 |
| slow | 44 | 0 of 42 | 10.95 / 10.95 | 14.13 |

Typ and slow give the slack of CI's run of commit ad17de5 (48 and 44 ps), and the first
runs' 44 ps at slow_hot_high is now 48. The copy's bits were right in every run (4 of 4).
Before the fixes, on the same cells, the first bench already read 0 of 42 bits and 44 ps
at slow_hot_rcnarrow (`signoff sim benches/crossed.toml spec_pair --corner
slow_hot_rcnarrow` on commit c53a576), with phase O's aperture at 6.15 ps: the present
slicer, whose latch runs at 1.2 mA, did not show the miss. At that corner the slack grows
by 4 ps with the fix, because its inputs now come 2 to 4 ps earlier.