# AC-coupled transmitter started at a bit level

The first behavioural lane run (benches/lane_behavioural.py, no kit) decided zero on
every bit, while the summer eye measured on the same waveform was 0.28 V open. The
operating point charges the 100 nF coupling capacitors of the transmitter side to the
first bit's level, so the whole pattern arrived shifted by half the swing, and with a
10 us time constant the shift stays for the whole run.

The transmitter now starts at its mid level and steps to the first bit on an ordinary
edge (`korspec.pwl.nrz(..., start=UI, initial=0.0)`). Any deck with the AC-coupled
`txside` needs the same start. Because the eye height is a distance between ones and
zeros, it does not show such an offset: `korspec.eye.eye` also returns `upper` and
`lower`, the margins of the ones and zeros to their thresholds.
