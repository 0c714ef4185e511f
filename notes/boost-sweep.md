# Boost sweep on the model

`make boost-sweep` runs the model bench at slow and typ, then the front end on
transistors at every boost code of the CTLE, and reads the model's eye on the logic's
codes at the phase that the model bench picks for each code. Each run appends its tables
here, failures included.

## First run, slow, boost 3: stopped

The front end ran on transistors at boost 3 (schematic, on the blocks of the slow lane
bench's run), but the model stopped at every phase with "boost 4 written, but the pulses
hold for boost 3": the logic's reset writes its register default, and the model bench's
host writes no other boost. No eye was read.

Fix: the sweep builds the logic on the model once per code with that code as the boost
register's default (`tb_model`'s parameter `BOOST_DEFAULT`, passed to `rx_ctrl`), which
is the choice the sweep makes: the register's committed default. The front end's
`.noise` is read again at each code, since the CTLE's peaking raises the noise at the
decision, and the model prints its horizontal margin at 1e-12 with it.

## Second run, slow and typ

CTLE boost at 8 GHz over DC at slow, loaded by the summers (the `ctle` deck with its code
changed, at the slow corner's models and supplies, dev runs of commit 3782107,
schematic):

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| boost (dB) | 4.24 | 5.79 | 6.81 | 7.52 | 8.03 | 8.42 | 8.72 | 8.95 |

So code 2 is the floor that keeps 6 dB at slow.

### Slow

Front end on transistors (schematic) from a dev run of the model bench at slow on commit 3782107, aggressor 33.2 ps late, termination code 24; eyes from the model on the logic's codes, worse summer, lane bits (336 PRBS7).

| boost | phase | hpre / h0 / h1 / h2 (mV, summer E) | eye DFE on (mV, UI) | eye DFE off (mV, UI) | noise (mV rms) | margin at 1e-12 (UI) |
|---|---|---|---|---|---|---|
| 0 | 6 | 19.0 / 173.2 / 54.6 / 23.9 | 249.4, 0.914 | 69.6, 0.542 | 1.34 | 0.751 |
| 1 | 5 | 15.5 / 187.3 / 56.6 / 14.7 | 290.4, 0.909 | 128.8, 0.731 | 1.36 | 0.752 |
| 2 | 6 | 20.7 / 210.5 / 44.5 / 5.6 | 320.4, 0.909 | 215.5, 0.844 | 1.38 | 0.757 |
| 3 | 5 | 16.3 / 216.6 / 56.6 / -3.0 | 349.6, 0.888 | 214.1, 0.872 | 1.39 | 0.740 |
| 4 | 7 | 26.8 / 241.9 / 34.0 / -8.3 | 371.9, 0.908 | 293.5, 0.889 | 1.41 | 0.762 |
| 5 | 6 | 21.0 / 245.1 / 48.3 / -13.9 | 397.9, 0.899 | 276.1, 0.872 | 1.42 | 0.754 |
| 6 | 7 | 26.2 / 259.4 / 37.6 / -17.0 | 420.1, 0.892 | 306.2, 0.850 | 1.43 | 0.749 |
| 7 | 6 | 25.7 / 265.3 / 39.8 / -19.6 | 435.3, 0.886 | 298.6, 0.824 | 1.44 | 0.744 |

### Typ

Front end on transistors (schematic) from a dev run of the model bench at typ on commit 3782107, aggressor 33.2 ps late, termination code 15; eyes from the model on the logic's codes, worse summer, lane bits (336 PRBS7).

| boost | phase | hpre / h0 / h1 / h2 (mV, summer E) | eye DFE on (mV, UI) | eye DFE off (mV, UI) | noise (mV rms) | margin at 1e-12 (UI) |
|---|---|---|---|---|---|---|
| 0 | 6 | 17.8 / 183.9 / 63.2 / 28.1 | 269.8, 0.928 | 59.6, 0.507 | 1.29 | 0.771 |
| 1 | 5 | 14.5 / 198.3 / 61.2 / 20.5 | 302.5, 0.925 | 122.8, 0.690 | 1.31 | 0.773 |
| 2 | 6 | 19.6 / 224.3 / 44.2 / 11.7 | 344.3, 0.918 | 224.1, 0.808 | 1.33 | 0.770 |
| 3 | 7 | 25.6 / 245.0 / 28.4 / 3.9 | 382.1, 0.915 | 307.5, 0.867 | 1.35 | 0.772 |
| 4 | 6 | 19.5 / 253.4 / 37.5 / -3.1 | 407.3, 0.910 | 316.7, 0.882 | 1.37 | 0.768 |
| 5 | 7 | 24.3 / 270.0 / 23.4 / -8.1 | 435.3, 0.899 | 372.7, 0.889 | 1.39 | 0.759 |
| 6 | 7 | 23.2 / 278.6 / 22.7 / -12.2 | 462.8, 0.888 | 398.6, 0.880 | 1.40 | 0.750 |
| 7 | 7 | 22.2 / 284.9 / 22.3 / -15.3 | 482.1, 0.882 | 402.2, 0.867 | 1.41 | 0.744 |

## Choice: code 4 stays

Every code from the floor up leaves the first post-cursor to the speculative h1: h1 at
the sampling phase stays between 22 and 57 mV, so the CTLE never equalises it away. The
eye height with the DFE on grows with every code, by 17 % at slow and 18 % at typ from
code 4 to 7, but the eye narrows (0.908 to 0.886 UI at slow) and the margin at 1e-12,
which weighs noise and width, is best at code 4 at slow (0.762 UI) and flat within 0.005
UI for codes 0 to 4 at typ, falling above 4. Above code 4 the CTLE also over-equalises
the tail: h2 reaches -17 to -20 mV at slow at codes 6 and 7, which the tap2 loop must
spend a third of its range on. Code 4 keeps h2 within 8.3 mV of zero at both corners and
sits two codes above the floor, which leaves the register room for a longer channel. The
committed default stays 4 (`rx_regs` and `korspec.params`); the `ctle` bench measures it.
