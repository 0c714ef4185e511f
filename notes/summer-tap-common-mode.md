# Summer: output common mode moved with the tap codes

The first summer routed each tap's DAC current to the straight or the crossed
pair through one series NMOS switch per sign, and sent the unused units to a
balanced pair whose bases sat one VBE below the cascode level. In
benches/summer.sp at typ the output common mode rose by 7 mV from all taps at
zero to all taps at full scale, and a full-scale tap gave 57 mV instead of 63.

The switch carried up to 400 uA and pulled the DAC drains down to 0.37 V,
while the balanced pair held its units at 0.61 V. The W = 0.15u, L = 0.5u units
change by about 2 % per 100 mV of drain voltage, so the total tap current
changed with the code.

Fix: no series switch. Each bit has three gate-switched unit groups (straight
pair, crossed pair, balanced pair), the units are W = 0.46u, L = 2u, and the
balanced pair's bases sit at vcc - VBE, the high level of the tap inputs, so
all units see nearly the same drain voltage (about 0.8 V). The shift is now 0.3 to
1.1 mV over typ, slow and fast, and the step is 1.01 to 1.05 mV a code.
