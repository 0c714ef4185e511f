# first CMOS 1:2: set-up and hold from pin crossings were wrong

The first version of benches/branch.sp took set-up as the time from the capture latch's
first node to its closing clock edge and hold as the time from that edge to the next
crossing of d. At typ with the clock phase at 180 ps it printed 223 ps and 61 ps. A
phase sweep of the same deck (clock phase moved in 40 ps steps, first 1:2 outputs
compared at a fixed latency) passed from 40 ps to 360 ps and failed at 0 ps and 400 ps,
so the true figures were about 150 ps and 190 ps.

The TSPC latch samples early: a falling d must get through both stages (x up, then q
discharged through the clocked NMOS) before the clock falls, while a d that changes
after the clock has fallen cannot reach q at all. Its sampling point sits about one
d-to-q delay ahead of the clock edge.

Fix: set-up is now the time from the capture latch's last output crossing to its
closing edge, and hold is the time from that edge to the next crossing of d plus the
latch's transparent d-to-q delay for that direction. At typ this gives 151 ps and
168 ps against the sweep's 140 to 180 ps and 180 to 220 ps.
