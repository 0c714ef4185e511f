# Slicer benches: start-up

A threshold deck with eleven slicers on one bias line did not reach an operating point at typ: gmin stepping,
source stepping and the transient operating point all failed, with NaN at an HBT thermal node. One slicer alone
converged. The benches now ramp vcc and vdd from zero over 1 ns and start the transient with uic.

The next run gave thresholds 60 % low and up to 160 mV of hysteresis between up and down ramps. The 100 uA
reference charged about 5 pF of gate on the shared bias line, and vbn was still at 0.56 V after 23 ns. The benches
now feed 1 mA into a 25 um diode (ten 2.5 um fingers, the same density) and wait 5 to 15 ns before measuring.
A slow ramp also shows the HBTs' self-heating: a +-450 mV ramp gave about 18 mV of hysteresis, a +-20 mV
window about 1 mV, so the threshold benches ramp only a narrow window around each expected threshold.
