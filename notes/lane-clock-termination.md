# Two clock buffers terminated CK8 twice

Seen: `rx_slice` put two `clkbuf` instances on the CK8 pins, each with its own 50 ohm a
side, so CK8 was terminated in 25 ohm a side and arrived at half its swing. Found by
reading the level against the clock bench (`benches/clock.sp`).

Cause: the second buffer is a tap of the same input, not a second receiver.

Fix: the second instance takes `rterm=5k`, which leaves only its bias path; a typ run of
the clock bench with it gave 201 mV a side at the input and 344 mV at both outputs.
