# Parameters at the crossed corners

The model bench's parameter part stopped at two crossings in the lane's call on the
crossed corners (schematic, commit 9c34f25), on the two measurements that the path
latency and the error slicer's shift added. Both ran at the four locked corners.

## The path latency's operating point at fast_hot_high

Seen: the default solver's operating point of the latency deck failed. Dynamic gmin,
true gmin and source stepping all failed, and the transient operating point stopped on a
time step too small at the clock buffer's input pair.

Cause: the HBT dividers. The deck without the dividers and what hangs on them (the two
1:4s, the error decimation, the reset inverter and the CMOS part) converges in about 1 CPU
second, and the dividers' bench part alone on top of it fails again. Nodesets on the
dividers' reset states, on the clock buffers or on the bias lines did not help, alone or
together. Why the path fails there was not found.

Fix: when the deck's operating point fails, the deck without those parts is solved first,
and its point is given to the whole deck as nodesets. The whole deck then converges by
true gmin stepping. The first attempt stays, so the locked corners solve their point as
before. At fast_hot_high KLU's own initial point of the transient then failed as well, and
the transient ran from the held start. The deck read 6626.5 ps there, against 6536.7 ps
at fast, and cost 344 CPU s, of which the failed first attempt took about three minutes
(dev run of the model bench on commit 2c09710). The crossings run outside CI, so we kept
the first attempt rather than guide every corner's point.

## The error slicer's codes at slow_cold_rcnarrow

Seen: the error slicer cycled through the fixed codes 136 to 144 in the front-end run and
decided 0 ones of 54. Summer E's level h0 reads 212.4 mV there against 261 mV at typ,
and the slicer's step is 1.94 mV per code, so its trip lay above every sample.

Fix: the codes are placed from measured figures. The error slicer now runs in a deck of
its own, after the front-end run and the threshold curve, on summer E and the slicers'
clock as the front-end run recorded them. Summer E comes in through 160 ohm per side, the
summer's load, and the clock through 30 ohm per side, the clock buffer's follower. The
five codes sit two apart around the code whose DC threshold equals h0 plus 19 mV. At typ
this gives codes 136 to 144, where the bench had them. In the front-end run the error
slicer stays at code 140, as summer E's load. The deck costs about 6 CPU s.

At fast_hot_high the new deck was run at the old codes on the front-end run's recording
(commit 9c34f25). 53 of its 54 decisions equal those of the slicer in the front-end run.
The one that differs sat 25.8 mV above its DC threshold, right at the trip. In the front-end
run that one decision had put the trip at 19.37 mV with a bracket of 2.21 mV, while the
new deck leaves a gap from 18.2 to 36.4 mV. So the deck repeats the slicer, and a single
decision near the trip moves the figure by several mV.

Dev runs of the model bench (schematic, `signoff sim benches/crossed.toml model`, commit
2c09710):

| corner | codes | ones | gap around the trip | shift |
|---|---|---|---|---|
| fast_hot_high | 139 to 147 | 9 of 54 | 10.60 mV | 25.49 mV |
| slow_cold_rcnarrow | 114 to 122 | 9 of 54 | 9.66 mV | 27.03 mV |

At typ the codes came out at 136 to 144 as before, and the shift read 20.32 mV with 13 ones
of 54, a gap of 8.92 mV and one sample not explained, against 20.41 mV in the bench with
the slicer inside the front-end run. The path latency read 6986.8 ps there against
6986.4 ps, and slow_cold_rcnarrow read 7580.5 ps. The error slicer's part, its aperture
deck included, cost 13.9 CPU s at typ, and the whole model bench 184.3 s. The model's
rows were met at all three corners (dev runs of commit 2c09710).
