# Model: code writes that the model did not see

Seen: in the assertion tests, a data threshold of 101 codes and a boost of 3 written at
6.25 ns ran to the end without the assertion firing, while a write of `thr_op` at the
same time was kept and took effect.

Cause: the process that keeps every code write compares the concatenated code pins with
their last value. The vector was declared 67 bits wide while the pins take 84, so the
top 17 bits (`term_code`, `boost` and most of `thr_ep`) were cut off and a write of
those codes alone looked like no change. The build had Verilator's width warnings turned
off, which hid the truncation.

Fix: the vector is 84 bits, and only width expansion warnings stay off; a truncation now
stops the build. The assertion tests write each code on its own after time zero.
