# Loop bench: time step

The loop bench (`benches/spec_pair.py`) runs both of its decks with TMAX = 2 ps. We checked that step
against a 1 ps run of the same bench at slow, on the schematic, with every other setting equal:

| figure | TMAX 2 ps | TMAX 1 ps |
|---|---|---|
| loop slack (ps) | 40 | 40 |
| first failing capture shift (ps) | 44 | 44 |
| aperture, phase O / E (ps ahead of the clock, at the pins) | 6.79 / 5.92 | 6.77 / 5.99 |
| slicer clock-to-Q at the aperture, phase O / E (ps) | 8.14 / 18.64 | 7.81 / 14.41 |
| slowest slicer output in the loop (ps after the clock) | 3.88 | 3.84 |
| earliest input crossing in the loop (ps ahead of the clock) | 8.63 | 8.55 |
| errors / bits at nominal timing | 0 / 42 | 0 / 42 |
| CPU (s) | 204 | 323 |

The slack, which the row judges, is the same step of the sweep, and the apertures agree within
0.07 ps. The clock-to-Q at the aperture is read on the last input crossing that was still decided
right, so it grows quickly as that crossing nears the true aperture; it is printed for the reader
and gates nothing. Both runs shared the machine with other simulations, which inflates their CPU
figures.
