# Loop bench: the last sweep step closes ahead of the slicer's edge at cold

Seen: after the slicer latches went to 1.2 mA, the `spec_pair` bench stopped at cold with
`Error: measure tcl when(WHEN) : out of interval`; slow, typ and fast ran. The sweep's
last step (the copy's retime clock 60 ps early) printed a closing of -119 ps, the value
the failed measure kept from the step before.

Cause: the sweep moves the copy's retime closing from about 61 ps after the slicer's
closing edge to within 2 ps of it. At cold the last step lands just ahead of that edge,
while the bench searched for the closing only from the edge onwards. The loop itself was
not at fault: the capture fails from 52 ps on, as before.

Fix: the bench searches for the moved closing from 30 ps ahead of the slicer's edge. With
it the bench gave a slack of 48 ps at cold and 44 ps at slow (dev runs, schematic), as in
CI's run before the change. A first attempt also took the moved clock's buffer down to the
slice's eight latch loads; that was wrong, because that buffer must match the bench's own
slicer clock buffer, which carries nine, and it was put back.
