# Front-end run: a held start that cost 80 CPU seconds at slow

Seen: the front-end run now solves its operating point with the default solver and runs
the transient under KLU from it, as the lane does (notes/lane-klu-two-step.md): one
`.ic` line per node of the operating point. At slow the transient's initial point alone
then took 82.5 CPU s (a 10 ps run of the deck), against 5.7 s at typ. With KLU's own
operating point instead, the run passed at slow in one deck and failed in another that
differed only by a zero-volt source: "singular matrix" twice, then gmin stepping. The
default solver throughout costs about half as much again as KLU over the whole run.

Cause: not found in full. Held nodes include those of the transmitters, the AC coupling,
the channel's ladder and the clock's source network, where inductors and 0.05 ohm
resistors join nodes that `print all` gives to seven digits, so each hold fights its
neighbour's; at slow the initial point then converges slowly.

Fix: the bench parts' nodes (transmitters, channel, far-end terminations, the clock's
source and coupling) are left free and only the slice's nodes are held. The initial
point then took 34.5 CPU s at slow and 3.1 s at typ (10 ps runs, the same decks). KLU's
own operating point is not used, since it fails at slow in some decks.
