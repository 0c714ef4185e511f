# spec_pair bench: measurement faults

The first full run of `benches/spec_pair.sp` at typ printed 62 errors in 62 bits, while the waveforms showed
every decision right. In the ngspice control language `let dec = rv > 0` gives rv itself, not 0 or 1, and a
vector indexed by a vector (`pat[k]`) is empty. The decision is now set inside an `if rv > 0` block and the
pattern is read as `pat[$&k]`.

The same run measured the stress with `maximum()` over the whole transient, so the power-up ramp gave
1.64 V on an lv node and 2.41 V across an HBT. Stress is now measured with `meas ... max ... from=` the end of
the settling time.

A committed threshold bench with a 1 ps print step ran for over 40 minutes with thirteen clocked slicers.
The slicer bench now uses a 5 ps step (its figures come from slow ramps), and the ring bench a 2 ps step;
each takes about 10 to 12 minutes.
