# Lane operating point: where gmin stepping stops, and why

Seen: `op` on the lane deck op_plain.sp (rx_slice behind the bench channel and clock, pulse-run
codes) converged only by dynamic gmin stepping: typ 48 s, fast 79 s, cold 121 s with the static
CMOS cells of 22:30, and no result at slow. With the TSPC cells now in the repository, dynamic
gmin, true gmin and source stepping all fail at typ as well.

Why only gmin stepping can work: from the junction start every npn13G2 sits at Vbe = Vcrit and
its self-heating node runs away; ngspice zeroes the first NaN (the "temperature limiting" message)
and no later one. Newton from the start fails even for one cml_latch with the bias cell, or for
the CTLE with ideal vbn and vtt (slow). Once dynamic gmin stepping stops, true gmin stepping
fails at 1e-2, source stepping at 0 % supply, and the transient op runs for minutes.

Why its path is hard: every MOS has an internal gate node that also gets the stepping
conductance. Several hundred gates hang on vbn, fed by 100 uA through 2 k, so vbn stays near
0 V (1.3 mV at gmin 1.15e-4) and the tails come up only in the last decades of gmin. The path
then meets two folds at slow:

- W1, gmin 1.1-1.2e-4, in that starved state. It needs the self-heating of cml_latch (selft=0
  in cml_latch alone removes it); it stays without the CMOS tree and with a 5 mV offset on the
  pads. `.options gminfactor=100` steps over it.
- W2, gmin 1.3-1.5e-7, with the CMOS supplies at 0 or at vdd, in summer_tap. With
  gminfactor=100 and the CMOS supplies at 0, slow converges in 37 s with a stand-in summer (one
  degenerated pair) and in 39 s with the summer's three taps removed; it still stops with the
  mute dummy removed (1.42e-7), and a 6.4 uA bleed on the idle dummy tail does not move it
  (1.50e-7). Which part of the tap (pairs, DAC units, pass gates) holds it is not settled.

Fix: none yet in the circuit; the lane avoids the fold by starting its PRBS run at the pulse run's
codes (notes/lane-op-codes.md). Deck settings that help: the CMOS supplies at 0 at the operating point,
as lane.py has them at t = 0 (typ 22 s), and gminfactor=100 (cold 38 s). No help: nodesets of
every node from a typ op (cold 134 to 237 s, slow unsolved), optran with a 1 ns supply ramp (over
300 s), source stepping alone. rshunt=1e6 converged to a false state (vtt 0.71 V, vbn 0.19 V).
