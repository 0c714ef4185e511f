# Follower and clock-buffer sinks past 1.32 V hot at the high supply

## The first clkbuf

The first clkbuf netlist put each follower's NMOS sink straight on the L2 output. At the
fast corner the output high level is vcc minus one VBE, about 2.625 - 0.9 = 1.72 V, so the
sink would see more than 1.32 V from drain to source and bulk. This was found while
reading the emfol cell, before the first run of `benches/clock.sp`. The fix was the one
emfol used, an rppd between each output and its sink that dropped 0.55 V at the sink's
current.

## Hot at the high supply

Seen: no locked corner joins fast transistors with 105 C and the high supply, where VBE
is smallest under the highest vcc. At the crossing fast_hot_high (note "Crossed
corners") the clock bench read 1.3934 V, with 11 of its 126 sg13_lv devices over the
limit (`signoff sim benches/crossed.toml clock --corner fast_hot_high`, schematic, on the
cells of commit cd3fa1f with the bench of commit 25a9a5e):

| device | worst terminal difference (V) |
|---|---|
| sinks of the 2 GHz divider's in-phase follower (`xd4.xei`, 0.2 mA) | 1.3934 |
| reset bleeds of the dividers' reset latches (`xmbt`, `xmb`) | 1.3854 to 1.3867 |
| sinks of the 8 GHz divider's followers (`xd8.xei`, 0.5 mA) | 1.3147 |
| clock buffer's follower sinks | 1.3110 |

The same bench at the locked fast corner read 1.2778 V, on cml2cmos.

Cause: the followers' outputs reach 1.9 V there, and the 0.55 V drop, made with bcs rppd
about 10 % short, left the sinks 0.51 to 0.55 V under them. The follower at 0.2 mA sits
highest, with the smallest VBE and a drop that falls 7 % short of the others'. The reset
bleeds hold their drains one VBE under the reset base, at 0.76 vcc, and at a few
microamps and 105 C that VBE is about 0.62 V.

## Fix

We kept every current and moved the levels:

- emfol drops 0.72 V to its sinks, and clkbuf 0.68 V. The clock buffer's outputs sit
  lower than the 0.2 mA follower's, so it needs less.
- The dividers' reset bases sit at 0.70 vcc, from the same 25 uA divider. The reset
  transistor's base-collector junction is then less forward while reset pulls q down.

A larger drop costs the sink's headroom at the bottom of the swing, cold at the low supply.
We measured the knee of a sink alone (12.5 um, L = 0.5 um, gate on the bias cell's vbn,
dev deck on the clock bench's headers, not committed). At cold its current follows its
output conductance down to about 0.3 V and lies 1.3 % under that line at 0.3 V and 7 % at
0.2 V; at slow the knee sits near 0.4 V.

The clock bench on commit 92b2187 (`signoff sim benches/crossed.toml clock`, schematic, the
locked corners and the nine crossings) gave these extremes. The row's worst device is now
cml2cmos's output stage at every corner, 1.2807 V at fast_cold_rcwide and 1.2688 V at
fast_hot_high.

| corner | follower sinks, highest (V) | follower sinks, lowest (V) | clock buffer sinks, highest / lowest (V) | reset bleeds, highest (V) |
|---|---|---|---|---|
| typ | 1.004 | 0.610 | 0.935 / 0.661 | 1.046 |
| slow | 0.894 | 0.497 | 0.821 / 0.555 | 1.053 |
| fast | 1.120 | 0.734 | 1.050 / 0.781 | 1.054 |
| cold | 0.786 | 0.375 | 0.698 / 0.422 | 0.882 |
| fast_hot_high | 1.248 | 0.880 | 1.193 / 0.934 | 1.230 |
| slow_hot_high | 1.120 | 0.695 | 1.044 / 0.760 | 1.227 |
| slow_cold_rcnarrow | 0.902 | 0.529 | 0.815 / 0.567 | 0.880 |

The sinks keep 72 mV from the limit hot and 75 mV over the knee cold.

The tree bench carries the same dividers. At fast (`signoff sim benches/tree.toml tree
--corner fast`, schematic, commit 92b2187, 964 CPU s) its follower sinks reach 1.187 V
against 1.3116 V before, and its thin-oxide row reads 1.3084 V, now set by the reset NMOS
on `ym` of the tree's 500 MHz divider. Its other figures match the run before the change
within 0.1 ps. At fast_hot_high the tree bench needs a finer step, and the note "Crossed
corners" gives that run.

## What the change moves

The sinks' currents fall with their drain voltage, by the output conductance alone. The
clock bench's supply current at typ fell from 12.007 to 11.854 mA (clock buffer 3.281 to
3.235, 8 GHz divider 4.891 to 4.832, 4 GHz divider 3.021 to 2.974 mA), that is 0.38 mW or
about 0.024 pJ/bit. The lane's other followers (the tap followers of rx_slice and the
loop's) lose 1 to 2 % as well, so the lane's energy can only fall, by a few hundredths of a
pJ/bit. Output levels do not move, since a follower's output is its input less one VBE.
The stage delays at typ moved by 0.3 ps or less. The loop bench
(`signoff sim benches/crossed.toml spec_pair`) and the divider reset bench (`make
divider-reset`, run with `-j 1`) met their rows at the four locked corners on commit
92b2187 with the same slack, edge counts and launches as before, and the first ck1 after
release came 1 ps later.
