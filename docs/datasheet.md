# korspec datasheet

korspec receives 16 Gb/s NRZ data from a differential pad and hands it to the CMOS
deserialiser as eight 2 Gb/s lines, then as 250 Mb/s lines for the logic. It is
half-rate, with a CTLE, two CML summers with three signed tail taps, and a look-ahead
decision for the first post-cursor. Every figure below names its source: "schematic" is
the transistor netlist of `cells/` with estimated wire loads, simulated in ngspice 45
with the IHP SG13G2 models of the corner. No block is drawn yet, so no figure comes from
an extracted layout, and the real-number model is not built yet, so none comes from the
model.

## Operating conditions

| corner | process | vcc (HBT CML) | vdd (CMOS) | junction temperature |
|---|---|---|---|---|
| typ | tt | 2.5 V | 1.2 V | 27 C |
| slow | ss, resistors, capacitors and HBT worst case | 2.375 V | 1.14 V | 105 C |
| fast | ff, best case | 2.625 V | 1.26 V | -40 C |
| cold | ss, worst case | 2.375 V | 1.14 V | -40 C |

The bench supplies a differential 8 GHz clock through 50 ohm a side, AC-coupled, and a
100 uA reference current.

## Performance

The lane figures come from one run of `benches/lane.py` a corner, made by `.ci/run` in a
fresh clone of commit ddfa537 on 20 December 2026 (PRBS7 from 0x5A, aggressor PRBS9 from
0x1C3, 336 bits simulated, codes from the bench's zero-forcing of the pulse response it
measures at the corner).

| figure | typ | slow | fast | cold | source |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared, eight HBT demultiplexer lines, aggressor switching | 0 / 272 | 0 / 272 | 0 / 272 | 0 / 272 | schematic, lane |
| lines compared | 8 | 8 | 8 | 8 | schematic, lane |
| error line: bit index against line 0, mismatches / samples (R7) | 0, 0 / 34 | 0, 0 / 34 | 0, 0 / 34 | 0, 0 / 34 | schematic, lane |
| inner eye at the summer output, worse summer (mVppd, UI) | 340.9, 0.823 | 321.1, 0.855 | 359.0, 0.796 | 384.8, 0.856 | schematic, lane |
| even / odd summer eye (mVppd) | 351.1 / 340.9 | 325.1 / 321.1 | 369.2 / 359.0 | 384.8 / 397.8 | schematic, lane |
| energy per bit, whole tree counted (pJ/bit) | 11.60 | 10.32 | 13.16 | 10.46 | schematic, lane |
| of which summers, slicers, muxes, retime and taps (vcc_dfe) | 6.30 | 5.58 | 7.13 | 5.76 | schematic, lane |
| of which dividers and HBT demultiplexers (vcc_dmx) | 2.71 | 2.44 | 3.02 | 2.40 | schematic, lane |
| of which clock buffers (vcc_clk) | 1.00 | 0.89 | 1.13 | 0.92 | schematic, lane |
| of which bias, termination, CTLE (vcc_fe) | 0.68 | 0.60 | 0.77 | 0.63 | schematic, lane |
| of which cml2cmos (vcc and vdd) and CMOS tree (vdd) | 0.91 | 0.80 | 1.12 | 0.74 | schematic, lane |
| carried CMOS branch: errors / bits (case S1) | 0 / 24 | 0 / 24 | 0 / 24 | 0 / 16 | schematic, lane |
| first CMOS 1:2 in the lane: set-up / hold (ps) (R6) | 270.1 / 207.0 | 300.5 / 111.8 | 225.7 / 242.6 | 287.8 / 120.5 | schematic, lane |
| pulse response at the even summer hpre / h0 / h1 / h2 (mV) | 15.1 / 243.6 / 1.9 / -8.9 | 21.2 / 236.7 / 11.1 / -15.2 | 8.2 / 241.2 / -2.8 / -2.8 | 23.7 / 270.1 / 1.8 / -10.5 | schematic, lane |
| termination code chosen, and its value (ohm) | 16, 99.7 | 22, 100.3 | 11, 99.2 | 20, 100.5 | schematic, lane |
| sampling phase set by the bench (ps) | 38.8 | 41.0 | 37.0 | 41.6 | schematic, lane |
| simulation cost (CPU seconds a bit) | 6.6 | 8.2 | 9.5 | 8.5 | lane |

In that run `signoff run` judged these rows met: prbs16_typ, prbs16 (on the schematic;
the drawn latch pair that the row names is not in place yet), prbs16_bits, prbs16_lines,
eye_height_slow, eye_width_slow, energy_typ (11.60 pJ/bit against 12), ctle_boost_slow,
and the project's own lane_cmos_errors. The cost row was measured while up to eight ngspice
runs shared the eight cores.

The block figures below come from each block's own bench, one run a corner. Those
benches bias their tails from their own reference diode at 40 uA/um of 2.5 um fingers,
as the bias cell did before 20 December; the bias cell's diode is now 2.7 um wide, so the
lane's tails carry about 7 % less current than these benches' (notes/spec-bias-density.md).
The CTLE and termination rows come from `signoff sim` of benches `ctle` and `term`, which
use the bias cell itself, on 20 December; the CMOS branch rows from `benches/branch.sp`
with the tree's 500 MHz divider on the rising 1 GHz edge, on 20 December.

| figure | typ | slow | fast | cold | source |
|---|---|---|---|---|---|
| differential termination at the middle code (ohm) | 99.6 | 111.9 | 88.7 | 108.5 | schematic, `benches/term.sp` |
| code nearest 100 ohm, and its value (ohm) | 16, 99.6 | 22, 100.3 | 11, 99.1 | 20, 100.4 | schematic, sweep of all codes |
| CTLE boost at 8 GHz over DC, code 4, loaded by the summers (dB) | 8.60 | 8.03 | 8.75 | 8.76 | schematic, `benches/ctle.sp` |
| CTLE current (mA) | 4.19 | 4.01 | 4.38 | 4.15 | schematic, `benches/ctle.sp` |
| summer gain (dB) and -3 dB bandwidth (GHz) | 1.31, 16.2 | 1.00, 14.1 | 1.65, 18.6 | 1.34, 14.8 | schematic, `benches/summer.sp` |
| summer output common-mode shift over tap codes (mV) | 0.30 | 0.24 | 0.25 | 0.33 | schematic, `benches/summer.sp` |
| tap step (mV a code) | 1.02 | 1.01 | 1.05 | 1.12 | schematic, `benches/summer.sp` |
| tap settling to 1 % (ps) | 47.8 | 55.4 | 42.0 | 45.6 | schematic, `benches/summer.sp` |
| carried CMOS branch errors / bits at 2 Gb/s | 0 / 136 | 0 / 136 | 0 / 136 | 0 / 136 | schematic, `benches/branch.sp` |
| first CMOS 1:2 set-up / hold (ps) | 250 / 150 | 214 / 197 | 246 / 200 | 223 / 195 | schematic, `benches/branch.sp` |
| HBT 1:4 demultiplexers, errors / bits | 0 / 256 | 0 / 256 | 0 / 256 | 0 / 256 | schematic, `benches/demux.sp` |
| one clkbuf current (mA) | 3.51 | 3.36 | 3.68 | 3.42 | schematic, `benches/clock.sp` |

The termination row of the specification holds after calibration; with a fixed middle
code it is missed at slow and fast, which is why the calibration loop is needed. The
lane sweeps every code at its corner and uses the one nearest 100 ohm until the
calibration logic exists.

## Channel of the benches

The bench channel is a coupled RLGC model of a board trace and connector (victim and
aggressor pairs), generated by `benches/parts/channel_fit.py`. With 50 ohm a side and
200 fF at each end it has 16.00 dB of differential loss at 8 GHz (9.53 dB at 4 GHz,
3.98 dB at 1 GHz) and -35.00 dB of far-end crosstalk from the aggressor pair at 8 GHz.
Its pulse response agrees with an FFT of its S21 within 0.12 % of the peak
(`benches/channel_check.py`). No compliance with any standard is claimed.

![channel loss](plots/channel_loss.png)

## Known limits of this cut

- Thin-oxide stress: the TSPC latches of the CMOS tree reach 1.47 V drain to source,
  and the CMOS dividers 1.36 V, at the fast corner (limit 1.32 V). This is open.
- The offsets of the CTLE and the summer's main pair are not trimmed. A fixed-seed run of
  eight CTLE samples at typ gave output offsets up to 16.4 mV.
- The codes of the lane come from the bench's own zero-forcing of the pulse response
  that it measures at the corner, not from the logic, which is not built yet.
- The lane's CMOS branch check is short: three 250 MHz words (24 bits) at typ, two at
  some corners, because each word costs 64 simulated bits. The whole-tree bench is not
  built yet.
- The slice's operating point converges in ngspice only with gmin steps of 100
  (notes/lane-op-convergence.md, notes/lane-op-codes.md); the fold that needs them, in
  the latches' self-heating and the summer's taps, is not removed in the circuit.
- The pulse response keeps a pre-cursor of 8 to 24 mV at the summer (no feed-forward
  tap); it is inside the measured eyes but not yet in a margin budget.
