# Summer tap code write settles in about 40 ns

Seen: the params bench steps tail tap 2 from code 0 to +32 with its input held high
(summer loaded by three slicer rows, bias cell, typ). The output reaches 1 % of its
29.4 mV step only 41.3 ns after the code pin switches; the tap input step at the same code
settles in under 50 ps.

Cause: a code bit switches the gates of its DAC units, not their drains. When bit 5 turns
on, the 32 unit gates, which sat at ground, share their charge with the tap's sign line
`vp`. That line falls from 0.62 V (vbn) to 0.24 V within 0.2 ns and then recovers
through the pass gates of `summer_gate`, an NMOS whose gate is only vdd - vbn above its
source and a PMOS with its body on ibias, both 0.13 um long. `vp` is still 4 mV short
of vbn after 40 ns. vbn itself dips by 8 mV.

Fix: keep the unit gates on vbn and switch the units' drains (the slicer front's DAC on
the lane branch switches its long units this way), or drive each tap's sign lines from
a buffer of its own. Until then the model's `settle` carries the 41 ns, so the logic
discards the words of one code write for that long plus the path latency.
