# Parameters: the threshold sweep misses the full-scale codes at cold

Seen: in the lane bench at cold (schematic), the parameter measurement stopped with
"code -200: the front's output does not cross zero within -430.0 to -310.0 mV". The
slicer front's output at code -200 was still +9.8 mV at -430 mV input and rose 10 mV per
30 mV of input, so the threshold sits near -459 mV: about 2.3 mV a code at cold, against
2.0 at typ. Codes up to 128 crossed inside their windows.

Cause: the sweep looks for each code's threshold within 60 mV of 1.85 mV times the code,
which holds at typ but not at the ends of the error slicer's range at cold.

Fix: the window is centred on 2.1 mV per code and reaches 90 mV either side (seven points,
30 mV apart as before), which covers 1.72 mV per code at fast and 2.3 at cold. In a dev run
of the model bench at all four corners the sweep then found every code, 2.27 mV per code
at cold (+-459.2 mV at +-200), and the model ran PRBS31 with 0 errors in 1,000,696 bits at
every corner. The sweep costs 7/5 of its old CPU.
