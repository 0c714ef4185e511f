# Loop bench: the aperture sweep ended early at slow with the drawn pair

CI's run of commit 9e7f10c stopped the loop bench (`benches/spec_pair.py`) at slow:
"every input crossing was decided right: the aperture is not in the sweep". Typ, fast
and cold ran.

Cause: the aperture run places its 15 steps of input lead from an expected clock-buffer
delay of 10 ps. With the extracted pair's 23 fF per clock line the buffer's delay is
about 16 ps at typ and 19 ps at slow, so at slow every step landed 9 ps earlier than
meant, and the latest step still left 6.8 ps of lead at the slicer pins, just ahead of
the aperture. The last step's output had fallen to 9 mV when its hold ended.

Fix: the expected delay is 15 ps, which keeps the steps about the aperture at every
corner. Dev runs of the bench on the extracted pair: slow 6.82 ps aperture, 32 ps slack,
0 errors in 42 bits; fast 6.77 ps, 44 ps, 0 errors, as in CI's run at fast.
