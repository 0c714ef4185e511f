# term_cal: schematics and their match

term_cal is a replica of one termination side at 32 times its resistance, with a
two-stage HBT comparator that tells the logic's search whether the replica sits
above or below its reference. We draw it as eleven schematics: term_cal_shift
(the gate level of one replica switch), the trim legs term_cal_trim2 to
term_cal_trim32 and the fixed legs term_cal_fixed2, term_cal_fixed8 and
term_cal_fixed32 (units in series, each the next one doubled or quadrupled),
term_cal_sink (one mirror unit) and term_cal itself. `make netlists` writes them
all into one file, build/netlists/term_cal.spice.

The comparator's converter is the cml2cmos cell. term_cal places it through
cells/cml2cmos_ext.sym: the same pins as cml2cmos.sym, a format that names the
subcircuit cml2cmos, and a `spice_sym_def` of one comment line, so xschem does
not descend into cml2cmos.sch and the file holds no `.subckt cml2cmos`; the
configurations take that subcircuit from its own cell. xschem 3.4.7 reads
`spice_sym_def` on an instance only together with a `schematic` attribute, and
then still netlists the base symbol's schematic, so the attribute sits in this
symbol instead. Its pin order must stay that of cml2cmos.sym.

Match on 2026-12-21, `make match CELL=term_cal HAND=cells/term_cal.spice
LEAF_CELLS=term_cal` at commit 8bd062b (netgen with the kit's setup), devices
per circuit in each subcircuit:

| subcircuit | devices | nets |
|---|---|---|
| term_cal_shift | lv pmos 1, lv nmos 1, hv pmos 3, hv nmos 3 | 9 |
| term_cal_trim2, term_cal_fixed2 | rppd 2, merged in series to 1 | 3 |
| term_cal_trim4 to term_cal_trim32 | 2 of the next smaller trim | 4 |
| term_cal_fixed8, term_cal_fixed32 | 4 of the next smaller fixed leg | 6 |
| term_cal_sink | npn13G2 1, rppd 1 | 4 |
| term_cal | shift 5, fixed32 1, hv pmos 5, one of each trim, sink 7, rppd 32 merged to 10, npn13G2 4, cml2cmos 1, lv nmos 1, cap_cmim 1, c 6 | 31 |

term_cal has 46 devices per circuit after the merge. Every subcircuit gives
"Circuits match uniquely"; no property errors. In copies, a reference tap one
unit lower and a switch at 1.5 um gave property errors, the second stage's base
on cp gave "Netlists do not match", and one output unit left out gave a device
count mismatch, so the match can fail.

The kit symbols add `ng=1 m=1` to each MOS, `m=1 b=0` to each rppd and `m=1` to
cap_cmim; these are the kit's defaults, so the simulated circuit is unchanged.
ngspice reads the netlist with cml2cmos's beside it (`.op` at typ: low at 4/25
and ref at 21/25 of vcc).

The planted fault term_cal_mirror (one mirror output unit left out) now patches
cells/term_cal.sch: it removes XM5 and its three labels. Applied to a copy with
`git apply`, `make netlists` of that copy gives a netlist that netgen matches
uniquely against the old hand netlist with the old patch applied (six sinks,
45 devices).
