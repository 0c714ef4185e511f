# channel: skin and dielectric branch fit

Seen: a non-negative least-squares fit of the skin branches (series R||L) to
R = k sqrt(f) over 30 MHz to 50 GHz returned a zero branch, and the zero
branch's L/R gave NaN in the response (benches/parts/channel_fit.py, first
version). A fit of branch values in a fixed power law instead was 15 % high
in mid band and low at both ends.

Cause: with corners placed at the edges of the fit band, the end branches
take the band-edge error and the least-squares optimum pushes a middle branch
to zero.

Fix: corners spaced evenly in log frequency and reaching past the band that
matters (skin corners 50 MHz to 50 GHz, fitted over 0.1 to 40 GHz; dielectric
0.3 to 80 GHz, fitted over 0.3 to 40 GHz), a plain least squares on the
relative error, and a check that every value is positive. The real parts
follow their targets within 2 % (skin, 5 branches) and 3 % (dielectric, 4).
