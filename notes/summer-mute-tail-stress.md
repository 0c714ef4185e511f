# Summer: switched-off tail drain above 1.32 V

The main and mute pairs first reached their NMOS tails through an rppd that
dropped 0.55 V. In benches/summer.sp at typ the thin-oxide check read
1.66 V: the tail that mute had switched off carried no current, so its drain
floated up to the pair's bases minus a leakage VBE.

A resistor drop only holds while current flows. Fix: an npn13G2 cascode in
each tail with its base at vm = vcc - VBE. With current the tail drain sits at
0.53 V (cold) to 0.83 V (fast); without it the drain cannot rise above vm
minus a small VBE. A first base level one VBE lower (vcc - 0.27 V - VBE) left
only 0.28 V on the tail drain at cold. The same reason put equal bleeds on the idle tap
pair's emitters and on the balanced pair's emitter node. The bench now checks
every thin-oxide drain in all code cases, muted included, and over the
transient: the highest is below the vdd rail (1.26 V at fast).
