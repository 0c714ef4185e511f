# Clock and demultiplexer currents over budget in the first cut

The first working set (clkbuf at 1.2 mA amplifier and 1.4 mA a follower,
emfol at 0.8 mA a side in the 8 to 4 and 4 to 2 GHz dividers, demux14
latches at 0.6 and 0.4 mA) divided and demultiplexed without error at typ, but
`benches/clock.sp` and `benches/demux.sp` measured 4.96 mA for one clkbuf,
6.8 mA for the 8 to 4 GHz div2 and 7.4 mA for each demux14 at typ. Three
clkbuf instances would not fit in 12 mA, and two demux14 alone would take
15 mA against 9.2 mA for the HBT demultiplexer and the error flip-flop.

The currents were cut to what the loads need. clkbuf runs 0.9 mA in the pair
and 1.0 mA a follower (3.5 mA measured at typ, so three instances take about
10.5 mA), with 8 clock pairs and 30 fF a side on its output still giving
25 ps 10 to 90 % differential edges at slow. The div2 followers run at 0.5 mA,
except the 2 GHz phase that clocks 24 pairs (0.6 mA) and the unused 2 GHz
phase (0.2 mA). demux14 latches run at 0.4 mA (4 GHz stage) and 0.25 mA (2 GHz
stages), 4.6 mA a demux14 at typ.

Every tail measures about 5 to 12 % above its 40 uA/um target: the wider
fingers of a 1 mA tail (ng=4, 6 um a finger) carry more per micron than the
2.5 um reference diode of the bias cell. The measured figures include this.
