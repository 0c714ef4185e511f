# cml2cmos: duty-cycle error of a single mirror amplifier

With one NMOS pair, a PMOS mirror load and two inverters, the 1 GHz clock came out of
cml2cmos with a duty cycle of 0.458 at typ, 0.414 at cold and 0.356 at slow, and the
2 Gb/s data had rising edges 140 ps later than falling edges at slow (436 ps against
294 ps, cml2cmos test deck with a 15 fF load). The mirror side of the amplifier and
the first inverter are both slower to pull their node up than down, and the gap grows
with temperature. Data and clock share the error, but the falling-edge captures of the
first 1:2 move against the rising-edge ones, and a 1 bit shrinks against a 0 bit.

Fix: two mirror amplifiers with their inputs swapped, one inverter behind each, and
weak cross-coupled inverters on both the inverter outputs and the output/dummy pair,
so every output edge is the average of a slow and a fast path. Duty cycle is now 0.493
at typ, 0.461 at slow, 0.463 at cold and 0.507 at fast, for about 175 uA more from vdd
(382 uA an instance at typ).
