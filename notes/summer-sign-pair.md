# Summer taps: the sign pair starved the DAC units

Each tap now sums its magnitude bits on one node and a pair of NMOS switches (gates at
vdd or ground from the sign bit) steers that sum to the straight or the crossed tap pair.
With sign switches of W = 4 um, the summer bench at typ gave 0.87 mV a code instead of
about 1 mV, and the output common mode moved by 3.5 mV between all taps at zero and all
at full scale (the limit of the earlier design was 1.1 mV).

An operating point at full scale showed why: the sign switch carried 0.4 mA with its
source (the sum) at 0.36 V, so the bit switches above the units fell out of saturation
and the units' drains sat at 0.33 V, against 0.51 V for units parked on the balanced
pair. An L = 2 um unit at the bias cell's gate voltage loses about 1.5 % of its current
for each 100 mV of drain below 1 V, and more below 0.4 V.

Fix: sign switches of W = 20 um. The sum stays near 0.6 V at full scale, the bit
switches hold every unit's drain within about 30 mV whether its bit is on or off, and the
common mode moves by 0.8 mV at typ and 1.4 mV at slow. The units are widened from
0.46 to 0.508 um so that the step through the bias cell is 1.0 mV a code at typ. The
larger switches add capacitance on the tap pairs' emitters: the taps settle within 1 %
in 89 ps at typ and 101 ps at slow, inside the 125 ps budget (57 ps before).
