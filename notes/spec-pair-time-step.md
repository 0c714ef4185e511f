# Loop bench: time step

The loop bench (`benches/spec_pair.py`) runs both of its decks with TMAX = 2 ps. We checked that step
against a 1 ps run of the same bench at slow, on the schematic, with every other setting equal:

| figure | TMAX 2 ps | TMAX 1 ps |
|---|---|---|
| loop slack (ps) | 40 | 40 |
| first failing capture shift (ps) | 44 | 44 |
| aperture, phase O / E (ps ahead of the clock, at the pins) | 4.79 / 4.82 | 4.77 / 4.80 |
| slicer clock-to-Q at the aperture, phase O / E (ps) | 11.26 / 10.17 | 10.57 / 9.77 |
| slowest slicer output in the loop (ps after the clock) | 6.86 | 7.24 |
| earliest input crossing in the loop (ps ahead of the clock) | 7.57 | 7.41 |
| errors / bits at nominal timing | 0 / 42 | 0 / 42 |
| CPU (s) | 167 | 283 |

The slack, which the row judges, is the same step of the sweep, and the apertures agree within
0.03 ps. The clock-to-Q at the aperture is read on the last input crossing that was still decided
right, so it grows quickly as that crossing nears the true aperture; it is printed for the reader
and gates nothing. Both runs shared the machine with other simulations, which inflates their CPU
figures.
