# Tail current against the bias line

With a single 2.5 um, L = 0.5 um diode at 100 uA (vbn = 0.636 V at typ), a cml_latch tail sized for 1.2 mA
(30 um, four fingers) carried 1.40 mA, and the slicer's 0.45 mA tails carried 0.52 mA (deck lt.sp, typ; 1.46 mA
at fast). Wider fingers and the tail's higher drain voltage (0.75 V against 0.64 V) both add current. The cells
keep 40 uA/um as the contract says; the bias cell's diode should use the tails' finger width and drain voltage
if the slice's current budget is to hold. Until then every current measured in these benches is about 15 %
above the nominal one.
