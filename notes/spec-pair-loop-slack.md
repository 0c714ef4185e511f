# Look-ahead loop: a delay sum that could not fail

The first ring bench added a slicer clock-to-Q, a mux delay and a retime set-up and printed the sum
against one UI. Its late inputs crossed zero 22 to 57 ps before the sampling edge, while the slicer
latch was still transparent, so the slicer output had flipped before the edge and its clock-to-Q came
out negative. At slow the sum was 1.1 ps and the slack 61 ps. Nothing in that figure depended on
whether the retime latch captured the right bit, and the retime outputs drove one follower and
nothing else.

Fix: the bench (`benches/spec_pair.py`) now finds the slack by making the capture fail. A copy of
phase E, built from the same cells, takes the real retime O output as its select and has its
retime latch on a clock of its own. That clock's closing edge moves 4 ps earlier per E bit until
the copy captures a wrong bit. Moving the capture earlier takes margin from both paths into the
latch: the slicer decision through the mux, and the select from the other phase. The retime
outputs carry the slice's loads. The input crosses its threshold just ahead of the slicer's
aperture, which a first run measures per phase, and the pattern (1100) makes every E bit a
transition after a run, with its select changing at the same time.

A first version placed the input a fixed time ahead of the bench clock. The clock buffer's delay
moves by about 6 ps between the fast and the slow corner, so at fast the input crossed after the
aperture and 34 of 64 bits were wrong at nominal timing, a fault of the bench and not of the loop.
The aperture run now also measures the clock buffer's delay, and the loop run places its inputs
from both.

Two start-up faults of the bench showed at slow. With the bias line fed by 3.7 mA the loop run's
slicer clock was still 2.4 ps late at the first compared bit, because the line carries several
picofarads of gate. The bench now feeds it 14.8 mA at the bias cell's current density. Then 7 of
46 bits came out wrong in the first nanosecond: the slicer's DAC cascode base filter (about 9 kohm
and 150 fF) was still charging, so the threshold currents were short. An operating point would
start the filter settled, but it does not converge (gmin and source stepping both fail on the loop
run at slow, and on the aperture run at cold and fast). Both runs therefore start with uic and
hold their clocks and data for 2.5 ns, until the filter has settled.

A check run at slow that waited 15 ns instead of 2.5 ns, about three thermal time constants of an
npn13G2 with Nx = 1, put 10 of 42 bits wrong. The aperture run had measured bare slicers whose
outputs drove nothing, while in the loop each slicer drives its h1 mux. That load moves the aperture
later by 1 to 2 ps at slow, so inputs placed 2 ps ahead of the bare aperture crossed inside the
loaded one. The shorter wait had hidden it by chance. The aperture run now measures the +h1 slicers
of two spec_pair instances, one per phase, with their selects held. It times them on the falls of
1100, the crossing from a run that the loop's critical bits make; an alternating input put phase O's
aperture 3 ps early at one crossed corner (note "Loop bench at the crossed corners: two bench faults
and one missed bit"). With that fix the 15 ns and the
2.5 ns runs at slow give the same slack and apertures within 0.01 ps, so the benches keep the short
wait.

The measurement was checked by hand at slow on patched copies of the bench. With the select taken
from the second tap delay latch, two UI late, 18 of 42 bits were wrong and the copy failed at the
first step (slack -4 ps). With the retime latch's clock swapped in the pair and in the copy, 21 of
42 bits were wrong and the slack was -4 ps. Before the aperture fix above, a select taken from the
first tap delay latch, which passes the same bit about 20 ps later, lowered the slack from 40 to
28 ps with no error at nominal timing.
