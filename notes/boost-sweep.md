# Boost sweep on the model

`make boost-sweep` runs the model bench at slow and typ, then the front end on
transistors at every boost code of the CTLE, and reads the model's eye on the logic's
codes at the phase that the model bench picks for each code. The tables below are
appended by each run, failures included. The committed boost code stays 4 (8.03 dB at
slow in the ctle bench) until a sweep shows a better code that keeps 6 dB at slow.

## First run, slow, boost 3: stopped

The front end ran on transistors at boost 3 (schematic, on the blocks of the slow lane
bench's run), but the model stopped at every phase with "boost 4 written, but the pulses
hold for boost 3": the logic's reset writes its register default, and the model bench's
host writes no other boost. The sweep needs the host to write the BOOST register with
the code under test before training; no eye was read.
