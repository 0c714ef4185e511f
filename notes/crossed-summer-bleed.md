# Summer: the balanced pair's emitter past 1.32 V hot at the high supply

Seen: at the crossing fast_hot_high (ff, HBT, rppd and cap_cmim bcs, 105 C, vcc 2.625 V,
vdd 1.26 V) the summer bench read 1.3339 V against the 1.32 V of row summer_thin_oxide
(`signoff sim benches/crossed.toml summer --corner fast_hot_high`, schematic, commit
25a9a5e). The node is `ec`, where the balanced pair's emitters meet the drains of the
three tap DACs' off switches, in the code cases with every tap at full scale.

Cause: `ec` sits one VBE under vm, which is vcc less one VBE. With every tap at full scale
no DAC current reaches the balanced pair, and only its bleed flows there, so that second
VBE is the small one of the bleed's few microamps. Hot at the high supply, both VBEs are
at their smallest under the highest vcc.

Fix: a bleed six times wider (2.76 um, L = 2 um), whose larger VBE lowers `ec` by about
60 mV. On commit 92b2187 the bench read 1.2741 V at fast_hot_high. Four times the first
width, tried in the same deck by hand, read 1.2884 V and left less than our 30 mV aim.

At the locked corners (`signoff sim signoff/korspec.toml summer --corner
typ,slow,fast,cold`, schematic, commits 25a9a5e and 18e52b3) the bleed draws 29 to 37 uA more per
summer from vcc and lowers the output common mode by 2.6 to 3.2 mV. The tap steps moved
by 0.012 mV or less, the gain by 0.0012 dB, and bandwidth and tap settling not at all.
The tap pairs' forward base-collector voltage rose by 1.4 mV at most, to 0.2821 V at slow.
