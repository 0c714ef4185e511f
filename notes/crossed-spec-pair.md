# Loop bench at the crossed corners: two bench faults and one missed bit

We ran `signoff sim benches/crossed.toml spec_pair` once at each of the eight crossed
corners (schematic, 20 December). Three stopped in the bench. Five gave their figures, and
one of those met loop_slack but missed loop_errors. The cells and `benches/spec_pair.py`
belong to the slicer and loop work, so none of this is mended here.

## The loop run stops at 1 ps at fast_hot_low and fast_hot_low_rcwide

Seen: `Timestep too small; time = 9.975e-13 ... trouble with xqte1`, and the bench exits
on the measures that follow. The aperture run before it completes.

Cause: the summer tap loads on the retime outputs have their collectors on `Vtc tapc vcc
dc -1.12`. The loop run starts with uic while vcc ramps from zero, so at t = 0 those
collectors sit at -1.12 V and the base-collector junctions of XQTE1 to XQTO4 are 1.1 V
forward. With fast HBTs at 105 C that current is large enough that the first steps
collapse. The locked slow corner is as hot, but its HBTs are the worst-case ones, and
there it starts.

Check: a copy of the generated loop deck with `Vtc tapc vcc pwl(0 0 0.5n -1.12)`, so the
collectors ramp with vcc, ran through at both crossings (ngspice by hand on the deck and
header that signoff had generated). It read 0 of 42 bits wrong, 0 of 4 copy bits wrong and
a slack of 48 ps at each, so the loop works there and the fault is the bench's start.

Fix for the bench's owner: ramp `Vtc` with vcc, as the supplies and the reference are.

## The last sweep step has no closing edge at fast_cold_rcwide

Seen: `measure tcl when(WHEN) : out of interval` at the 60 ps step, and the bench exits.

Cause: at that step the moved clock closes the copy's retime latch 60 ps early. At
fast_cold_rcwide that edge lands just before the slicer's own clock edge, outside the
window `from=te to=te+100p` that the deck searches. Every earlier step was read. The loop
log shows 0 of 42 bits wrong, 0 of 4 copy bits wrong and the first wrong capture at the
52 ps step, which would print a slack of 48 ps.

Fix for the bench's owner: search the moved edge from before the slicer's edge, or stop
the sweep at its first failure.

## One bit wrong at slow_hot_rcnarrow

Seen: loop_slack met with 44 ps, and loop_errors missed with 1 of 42 bits wrong. The wrong
bit is phase O's only critical bit (a transition after a run, with its select changing at
the same time), decided 1 where 0 was sent. Its input crossed the selected threshold
7.75 ps ahead of the slicer clock at the pin.

Reading: the aperture run measures each slicer with an alternating input and finds phase
O's aperture at 5.03 ps, where its clock-to-Q has already grown to 20 ps. The loop places
every input 2 ps of source lead ahead of that aperture. Slow HBTs with low-sheet rppd
loads give the slicer's preamp and latch the least gain at the bench's fixed tail current,
and a transition after a run needs more lead than the alternating probe showed. Two
by-hand runs of a copy of the bench on the same header tell a start-up fault from a lack
of lead:

| change to the copy | bits wrong | slack (ps) | lead of the critical bit (ps) |
|---|---|---|---|
| first clock at 5 ns in place of 2.5 ns | 1 of 42 | 44 | 7.80 |
| inputs 3 ps ahead of the aperture in place of 2 ps | 0 of 42 | 48 | 8.75, clock-to-Q 8.2 |

The later start leaves the error, so no start-up settling is involved. One picosecond more
lead removes it, so phase O's aperture for this pattern lies between 7.8 and 8.75 ps at
the pin, about 3 ps later than the alternating probe found. The loop itself keeps its
slack. The miss belongs to the slicer and loop work: either the slicer's regeneration at
slow with low-sheet loads, or the bench's aperture probe, which does not use the pattern
that it then judges.
