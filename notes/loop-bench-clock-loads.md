# Loop bench: the two runs' slicer clocks with the drawn pair

With the extracted `latch_pair` in place, the loop bench (`benches/spec_pair.py`)
stopped at typ: its loop run's slicer clock lay 3.2 ps off its aperture run's, against
the 1.5 ps it allows, so the inputs of the loop run were no longer placed at the
aperture it had just measured.

Cause: the two runs hung different loads on the clock buffer. The loop run carries a
copy of phase E's pair for the slack sweep; the aperture run carried the error slicer's
latch in that place. On the schematic the two loads were close, but the drawn pair adds
23 fF of clock wiring per line, and the copy's buffer load grew by that much.

Fix: the aperture run now holds a pair with its data held in the copy's place, so both
runs drive the same loads. A dev run at typ on the extracted pair (commit 0703096) then
read 0 errors in 42 bits and 36 ps of slack, against 48 ps on the schematic.
