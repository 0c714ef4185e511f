# Parameters: the threshold sweep assumed the DAC's sign

Seen: with the slicer front's sign switches on swapped gates (the planted fault
`threshold_sign_pair`), the model bench at typ stopped at its threshold sweep: "code -200:
the front's output does not cross zero within -510.0 to -330.0 mV". The model then had no
threshold curve, so the fault was caught by a measurement that could not run rather than
by the logic meeting an inverted DAC.

Cause: the coarse pass looks for each code's crossing within 90 mV of 2.1 mV per code
along the expected slope only.

Fix: when a coarse code does not cross, the pass runs again along the opposite slope
(`coarse_thresholds`), and the fine pass follows whichever curve was found. On the
faulty copy at typ the sweep now reads -1.9992 mV per code; the logic trains to its
time-out at every phase and reports offset and clamp failures (status_failures 0x04b4),
so the model bench prints no training time (`signoff sim` on a patched copy of commit
74206cd with this fix). The correct DAC still takes the first pass only.

Later: entered as a fault on row training_time, it was not counted as caught in CI's run
of commit ad17de5. The model bench stops ("the logic trained at no phase") and prints no
training time, which signoff takes as an error of the row rather than a row going from
pass to fail. The fault stays out of the configuration until the bench reports a failed
training as a figure that fails.
