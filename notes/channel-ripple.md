# channel: loss ripple from the lossless delay

Seen: the first generated channel (connector at the ladder's receive end, then
the T lines; ladder sections of series Z then shunt Y) had a loss that rose
unevenly near 8 GHz, its slope swinging from -0.4 to +0.8 dB per 100 MHz
(model in benches/parts/channel_fit.py, 50 ohm and 200 fF a side). Without the
pads, or with no T-line delay, the loss was smooth.

Cause: reflections between the receive pad and the connector, and between the
pad and the ladder's end, travel through the lossless T lines and come back
almost unattenuated. The ladder's end also reflected: a section that starts
with its series arm shows Z/2 + Z0 sqrt(1 - (w tau/2)^2), about 13 % off at
8 GHz with 10 ps sections.

Fix: the connector sits between two halves of the trace, so its reflections
cross lossy ladder both ways; each half is built of symmetric sections (half
series arm at both ends), whose image impedance is within 3 % of Z0 at 8 GHz.
The slope then stays between 0.14 and 0.47 dB per 100 MHz to 10 GHz. Above
12 GHz about 1 dB peak to peak of ripple is left (pad against the ladder's
image impedance); 60 sections would bring it to 0.4 dB at 1.5 times the cost.
