# Logic: data slicer thresholds past their range

Seen on reading the model's assertions, before the first bench run: the first logic
clamped every threshold sum at ±200 codes and parked the other phase's slicers at ±200
during offset trim, while the model stops a run when a data slicer's code exceeds 100
(its ±200 mV range, Block interfaces, section "Codes").

Cause: we took the error slicer's ±400 mV range (design review, case R3) for all five
slicers.

Fix: two limits in `rx_lms` and `rx_offcal`, 100 codes for the data slicers and 200 for
the error slicer and the parked dummy; the parking uses ±100, and the TRIM registers
refuse values past their slicer's range.
