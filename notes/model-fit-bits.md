# Model: the pulse fit and the lane on bits of their own

Seen: the parameter measurement fitted the front end's pulses on a PRBS7 victim from 0x5A
and a PRBS9 aggressor from 0x1C3, and the lane sent the same two patterns from the same
start states. Every compared bit of the lane therefore carried a history that the least
squares had been solved on, and the rows model_eye_height and model_eye_width measured
little more than the fit's residual (design review M2).

Fix: the fit's transmitters start from states of their own, the lane's moved on by 64
bits (victim, 0x18) and 256 bits (aggressor, 0x14C). The fit's aggressor bits then lie
256 to 455 bits into PRBS9's period of 511 and the lane's in its first 233, so no
aggressor history over the fit's 13 lags is shared, which a unit test checks. The PRBS7
victim repeats every 127 bits and cannot be kept apart on its own. The lane keeps its
states. The aggressor's delay stays shared, since the crosstalk tables hold for one
delay; the channel run now finds it on the new bits.

## The fit on either pair

Dev runs of the model bench at typ on commit 6d46a20 (schematic), the second with the
lane's states put back into the fit for this comparison only:

| figure | fit on 0x18 / 0x14C | fit on the lane's 0x5A / 0x1C3 |
|---|---|---|
| aggressor delay, worst phase | 25.4 ps | 33.2 ps |
| crosstalk at that delay | 16.15 mV | 17.10 mV |
| channel fit residual | 3.84 mV | 4.50 mV |
| front-end fit residual, summer E | 5.00 mV | 6.57 mV |
| h0, h-1, h1 at summer E | 261.69, 32.99, 15.88 mV | 261.06, 32.09, 15.89 mV |
| error slicer's shift | 24.68 mV | 19.27 mV |
| model eye on the lane's bits, DFE on | 408.1 mV, 0.918 UI | 409.3 mV, 0.909 UI |
| codes thr_x, tap2, tap3, tap4 | 134, -3, 8, 6 | 136, -1, 6, 6 |

The fit holds on the new bits: its residual is lower and the cursors move by less than
1 mV. The worst aggressor phase moved by 7.8 ps, four steps of the channel sweep, since
the peak crosstalk is flat near its maximum; the crosstalk there differs by 0.95 mV.

## The lane against the model on unseen bits

A dev run of the lane bench at typ on commit f8e74e0 (schematic) trained the logic on the
model of the new fit, at phase 6, and ran the transistor lane on the codes it left
(`thr_x` 137, taps -4, 8 and 6). The lane read 0 errors in 168 bits on the eight HBT
lines and 0 in 16 on the CMOS branch, and an eye of 385.3 mVppd and 0.880 UI on the
worse summer. The model's eye on the lane's bits was 407.6 mVppd and 0.919 UI, so the
model stood 5.8 % off in height and 4.4 % in width, inside the 20 % of rows
model_eye_height and model_eye_width. An earlier dev run on commit 6d46a20, before the
error slicer's codes were spread, read 5.6 % and 4.7 %. CI's run of commit 6b3fd19,
fitted on the lane's own bits, read 9.3 % and 4.1 %, and the design review's run on
another victim state and a PRBS15 aggressor 5.2 % and 4.2 %. The agreement therefore
does not rest on bits the fit had seen.

At slow, a dev run of the lane bench on commit 8e13f80 read 0 errors in 168 bits and 0 in
16, an eye of 352.8 mVppd and 0.887 UI against the model's 376.1 mVppd and 0.903 UI: 6.6 %
in height and 1.8 % in width. Fast and cold were not run on the lane.
