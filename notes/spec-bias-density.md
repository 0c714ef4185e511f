# Tail current against the bias line

With a single 2.5 um, L = 0.5 um diode at 100 uA (vbn = 0.636 V at typ), a cml_latch tail sized for 1.2 mA
(30 um, four fingers) carried 1.40 mA, and the slicer's 0.45 mA tails carried 0.52 mA (deck lt.sp, typ; 1.46 mA
at fast). Wider fingers and the tail's higher drain voltage (0.75 V against 0.64 V) both add current. The cells
keep 40 uA/um as the contract says; the bias cell's diode should use the tails' finger width and drain voltage
if the slice's current budget is to hold. Until then every current measured in these benches is about 15 %
above the nominal one.

Fix (20 December): the bias cell's diode is 2.7 um wide (37 uA/um), which brings the tails
about 7 % down towards the plan's 40 uA/um. The lane at typ went from 12.35 to 11.66 pJ/bit
(energy_typ: 12 at most), with the same 0 errors and eyes of 343.7 and 343.1 mVppd (dev
runs of `benches/lane.py` on the schematic at typ before and after the change; the second run also had the
1 GHz divider on its new clock phase, which does not change any current).
