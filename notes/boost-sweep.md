# Boost sweep on the model

`make boost-sweep` runs the model bench at slow and typ, then the front end on
transistors at every boost code of the CTLE, and reads the model's eye on the logic's
codes at the phase that the model bench picks for each code. The tables below are
appended by each run, failures included. The committed boost code stays 4 (8.03 dB at
slow in the ctle bench) until a sweep shows a better code that keeps 6 dB at slow.
