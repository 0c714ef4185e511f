# Clock source charged its coupling capacitors at the operating point

Seen: the first lane deck drove CK8 from PULSE sources that start at their low level.
The operating point charged the 10 pF coupling capacitors to that level, so the clock
carried a differential offset of 0.8 V that decayed over about 1 ns, and the duty cycle
of every clock was wrong for the first nanoseconds (`benches/lane.py`, typ).

Cause: an AC-coupled source must start at its mean, as the transmitter's PWL sources
already did.

Fix: the clock is a PWL square wave with 20 ps edges that starts at 0 V, its mean.
